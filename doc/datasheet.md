# Dulmac datasheet

Dulmac is a 64-row compute-in-memory column for SKY130. Each row holds a one-bit weight in a 6T SRAM cell,
and the column gives, as a 7-bit code, the count (0 to 64) of rows whose input and stored weight are both 1.
The count is exact at 10 MS/s, one conversion every 16 cycles of a 160 MHz clock, over 1.62 to 1.98 V and
-40 to 85 °C. Each cell drives one MIM unit capacitor onto a shared line, and a 7-bit successive-approximation
loop removes the line's charge with a binary DAC of the same unit until less than one count is left. Every
decision depends on the sign of a charge, so the line's capacitance sets the step size but not the code.

```
 X[63:0] ──► row drivers ──IN/INB──► 64 bit cells ──Cu each──┐
 WSEL, WE, D ─► word-line and bit-line drivers ─► WL, BL, BLB │
                                                             LINE ──► preamp ─► StrongARM ─► SR latch ─► CMP
                            DAC 64,32,16,8,4,2,1 Cu ─────────┤   ▲  (REF, 208 Cu, on its other input)
                            half unit 0.5 Cu ────────────────┘   └── storage gates (line switches)
 CLK, RST_N ──► sequencer (SystemVerilog) ──► STORE, EN, DAC[6:0], HALF, STROBE_EN, WIN; CODE[6:0], VALID
```

## Operation

A conversion starts with four cycles of storage, in which the line switches close the preamplifier in unity
feedback onto LINE and REF, so that the line rests at the preamplifier's output common mode with its offset
held on the two capacitors. STORE then falls and the line floats. In the next cycle the driven rows raise the
bottom plates of the cells that hold a 1, the half unit rises and the 64 group falls, so the line moves by
N + 0.5 - 64 counts for a count of N. Seven decisions follow, one a cycle, from bit 6 to bit 0. The latch is
strobed while CLK is low, and a decision of LINE above REF keeps the trial group low. CODE is loaded one edge
after bit 0 is registered, with VALID high for one cycle. Because the half count is added, every comparison
sees at least half a count, so an exact count never asks the comparator to resolve a zero input.

| cycle | event |
|---|---|
| 0 to 3 | STORE high, the storage loop settles; EN low, every DAC group high, half unit low |
| 4 | STORE falls and the line floats |
| 5 | EN rises, the half unit rises and the 64 group falls |
| 6 to 12 | one decision a cycle, bits 6 to 0 |
| 14 | CODE loaded, VALID high for one cycle; EN falls, the DAC returns high, the half unit falls |
| 15 | settling before the next storage |

Weights are written through a grant. A WE sampled high in cycle 0 holds the column in storage and raises
WIN, and the rows with WSEL high take D while WE and WIN are high. Once WE is sampled low, WIN falls and four
full storage cycles run before the next conversion. A WE raised during a conversion changes nothing until
the next cycle 0. RST_N is released through a two-flop synchroniser, and the first storage after it lasts
sixteen cycles. STORE, WIN, CODE and VALID take their reset values as soon as RST_N falls, so no write is
granted while RST_N is low, even with CLK stopped. The DAC, EN, HALF and the strobe enable come from plain
registers and take theirs at a CLK rise, so RST_N must be low across at least one CLK rise.

![LINE - REF and CMP over the conversion of a count of 32 at ss_cold](conversion.png)

The plot is the conversion of pattern 3 in `signoff sim signoff/dulmac.toml pattern_set --corner ss_cold
--at clock_mhz=160`, made by `make plots` with the array extracted, from the CLK rise that drives the rows
to VALID. Each trial is labelled with the code that it tries. When the rows switch, the half unit rises and
the 64 group falls, and LINE - REF settles 31.5 counts below its stored level. The 64 trial is rejected, the
32 trial leaves the line half a count above, and each smaller trial takes it below and is returned, so CMP
reads 0, 1, 0, 0, 0, 0 and 0 and the code is 32.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VDDD, VSS | supply | 1.62 to 1.98 V; VDD feeds the analog blocks, the row drivers and the kit buffers that drive them, and VDDD feeds the write enable gate, the data buffer and the write driver |
| CLK | in | 160 MHz clock, 16 cycles a conversion |
| RST_N | in | reset, low active, released through two flops; must be low across at least one CLK rise |
| X[63:0] | in | row inputs, stable from cycle 4 to cycle 14 of each conversion |
| WSEL[63:0], WE, D | in | weight write: rows with WSEL high take D while WE and WIN are high |
| WIN | out | write grant |
| CODE[6:0] | out | the count |
| VALID | out | high for one cycle when CODE is new |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 °C |
| clock | 160 MHz, 10 MS/s. 320 MHz at typical is a stretch figure, and it is not met, because with the kit gates' extracted parasitics the decisions reach the sequencer after its setup time. |
| corners signed off | tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, res and cap high), ff_hot (ff, 1.98 V, 85 °C, res and cap low), sf_cold (1.62 V, -40 °C), fs_hot (1.98 V, 85 °C) |

## Timing

The sequencer's controls must reach the analog blocks within their limit of the CLK edge, and the comparator's
decision must reach the sequencer `cmp_setup_ns` before the next CLK edge. Each limit is one factor of the
kit register's clock-to-Q at the corner. Every whole-column simulation applies them, and they are the I/O
constraints of the sequencer's flow, so the column has been simulated with the timing that the routed logic
meets.

| ports | limit | factor | slow corner | fast corner | routed, slow | routed, fast |
|---|---|---|---|---|---|---|
| DAC, EN, HALF, STROBE_EN | `sequencer_output_ns` after CLK | 2.25 | 1.575 ns | 0.495 ns | 1.414 ns | 0.484 ns |
| STORE, WIN | `storage_output_ns` after CLK | 4.4 | 3.08 ns | 0.968 ns | 1.678 ns | 0.599 ns |
| CMP | `cmp_setup_ns` before CLK | 0.8 | 0.56 ns | 0.176 ns | 0.263 ns | none needed |

The routed figures are the `flow` bench's in the clean-clone CI run at commit 7522313, the kit's stock
OpenROAD flow with a 5 % derate, timed one corner at a time. Routing, antennas, hold, slew, capacitance and fanout are clean. In the same run the hard counts at
ss_cold are exact at 176 MHz with these limits applied.

## Results

Every row of the specification, its limit and its figure at each corner are in
[the results table](results.md), generated from the clean-clone CI run that it names. Its source column says
what was simulated: the extracted array among the other blocks' schematics, a block schematic, the model,
the sequencer's RTL in Icarus, or the routed sequencer.

## Model

The Python model in `model/` computes one conversion at a time for every count from 0 to 64. The line's
move V(D) from its stored level after a trial D is the level at which

∫ C_total(v) dv = VDD · [Σ w·x·Cu(1 + δ) + k·Σ (1 - w)·x + Cu_half(1 + δ_half) - Σ d_j·2^j·Cu(1 + δ_j)],

with the integral taken from the stored level to V(D). REF moves by the share of the line's move that it
follows through the preamplifier pair, and each decision is the sign of LINE - REF plus the comparator's
input offset, the kT/C sampled when STORE fell, the preamplifier's noise and the droop since STORE fell. Cu
is a DAC unit with its strap (the unit capacitor and the metal 4 over its plate), k the charge that a driven row of weight 0 couples onto the line (the cell
unit already holds that of a row of weight 1), and the droop of a count takes the drift of the full and of
the empty line in the share of its rows that hold a 1 and a 0, because the two drift by different amounts
and, between tt and ss_cold, in opposite directions. The `model` bench takes every term from block runs at
the corner it runs at, through signoff's header and netlist:

| term | block run |
|---|---|
| the unit's mismatch sigma | `benches/dac_units.sp`, 254 unit capacitors and two half units of the kit, drawn with a fixed seed; identical units fail the bench |
| group weights, half unit, line step | `benches/dac_weights.sp`, no mismatch, extracted array and DAC |
| C_total(v), REF's follow, REF's capacitance and a unit capacitor | `benches/line_capacitance.sp`, an operating point and an AC probe every 25 mV from 700 mV below the stored level to 350 mV above it |
| a 64-group unit's strap | the extracted DAC in signoff's netlist, LINE to the 64 group's plate over its 64 units |
| k, the coupling of a driven zero-weight row | `benches/zero_rows.sp` |
| input offset | `benches/offset.sp`, 30 fixed-seed samples; identical offsets fail the bench |
| preamplifier input noise | `benches/noise.sp`, an estimate from `.noise`; the latch's noise is not included |
| kT/C | k·T·(1/C_line + 1/C_ref) at the corner's temperature, from `line_capacitance.sp` |
| droop of the full and the empty line | `benches/droop.sp` |

It then draws 1,000 dies with a fixed seed (unit mismatch, one offset a die, kT/C once a conversion and the
preamplifier's noise at each decision), converts every count with all 64 rows driven, and reports the share
of dies whose 65 codes are all exact. In the `model` run of the clean-clone CI run at commit 7522313, the
yield at ss_cold is 100 %, with these margin terms in counts of LINE - REF (7.57 mV a count):

| term | kind | figure |
|---|---|---|
| capacitor mismatch at count 64 | sigma | 0.025 |
| comparator input offset | sigma, one value a die | 0.072 (mean -0.040) |
| preamplifier noise, an estimate from `.noise`; the latch's noise is not included | sigma, each decision | 0.026 |
| kT/C of LINE and REF | sigma, each conversion | 0.0067 |
| droop at the last decision, all rows of weight 1 | fixed | 0.040 |
| droop at the last decision, all rows of weight 0 | fixed | 0.0005 |
| coupling of 64 driven rows of weight 0 | fixed | -0.007 |
| 64 group against 64 cells | fixed | -0.004 |
| half unit against half a count | fixed | 0.016 |

The `agreement` bench runs the seven patterns of the pattern set at tt on a short transistor deck
(`benches/agreement.sp`, the whole column with the array extracted, rows, half unit and 64 group switched by
the bench with no sequencer) and the model with tt's parameters. It judges the shared line voltage, LINE
against its stored level once the rows, the half unit and the 64 group have switched, in counts of the
line's step. In the same CI run the model and the transistors differ by 0.037 count at most, and by 0.037
count in LINE - REF, which is printed beside it. Because the model moves the line by VDD·Cu over C_total, a
line capacitance off by a factor of 2 moves pattern 0 by about 32 counts and fails the row (a pytest case).

![code minus count over 1,000 model draws at ss_cold](model_codes.png)

The left panel is the model at ss_cold with the sign-off library's mismatch, the right with the sigma
scaled by the kit's older model file. Both come from the `model` run of `make plots`.

![residual offset over 30 samples at ss_cold](offset.png)

## Layout

![the drawn array, row 0 on the left](array.png)

`layout/array.py` draws the 64 bit cells and two end dummies with gdstk, at a 3.5 µm row pitch, and
`signoff/array.toml` judges the drawing: DRC in KLayout's and Magic's decks, LVS and capacitance-only
extraction.

![the drawn DAC](dac.png)

`layout/dac.py` draws the DAC and REF's 208 units from the array's unit, with its metal 4 strap, in 21
columns of 16 inside a ring of dummies, 113.7 µm by 84.8 µm. `signoff/dac.toml` judges it the same way and
runs `dac_ratio`, which reads 0.024 count at ss_cold against 0.1 in the clean-clone CI run at commit
210cef7. LINE couples 0.344 fF a unit to the 64 group's plate outside the MIMs, against 0.341 fF in a drawn
cell. The comparator, the line switches, the row drivers and the write driver are not drawn, so the
whole-column figures are the extracted array and DAC among schematics.

## Departures and sensitivities

The specification describes a two-transistor AND gate in each bit cell. Two transistors cannot drive the
bottom plate in all four states of row and weight, and a floating plate follows the line below VSS and
moves several counts of charge (design review R1). Each cell has a third transistor, an NMOS gated by QB
that holds the plate at VSS when the weight is 0.

The sign-off model library gives cap_mim_m3_1 a mismatch of 0.47 %·µm over the square root of the area, and
the kit's older model file 2.8 %·µm. Every simulation uses the sign-off library. Under the older figure the
model's yield at ss_cold is 98.9 % in the same `model` run, under the 99 % that the specification asks for (design review R10).

136 of REF's 208 units sit on VDD and the rest on VSS, the same share of REF as the line's plates at VDD
hold of the line near balance, so that an analog supply step after storage moves LINE and REF together
(design review R17). In the clean-clone CI run the `supply_sensitivity` bench reads the shift of LINE - REF
half a count from balance for a 30 mV step as 0.00070 to 0.00101 count per mV over the six corners, and the
`supply_step` bench converts 47, 32, 23 and 40 on the whole column at ss_cold with a 30 mV step up and then
down just before each count's half-count trial, and reads every code. With REF on VSS in full, `signoff sim`
runs of the same benches read 0.079 count per mV and four wrong codes at ss_cold. All have the array
extracted.

At the project's own corner ss_cold_cap_low (ss, 1.62 V, -40 °C, res high, cap low) the unit is smallest
against the line's fixed parasitic, and the line step is 7.54 mV against 7.81 mV at ss_cold (design review
R18). Every row without a corners key runs there in CI, the pattern set among them, and `make every-count`
read every count right there (`doc/sweeps.rst`).

The line step at ss_cold is judged on LINE alone. REF follows the line through the preamplifier pair by
about 3 % near balance, so the comparator sees 7.57 mV a count where the line moves 7.82 mV (the same
`model` run).
