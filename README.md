# Dulmac

Dulmac is a 64-row charge-domain compute-in-memory column for SKY130. It counts, exactly, the rows whose
input and stored weight are both 1, and gives the count (0 to 64) as a 7-bit code once every 16 cycles of a
160 MHz clock, 10 MS/s. Each bit cell drives one MIM unit capacitor onto a shared line, and a 7-bit
successive-approximation loop removes the line's charge with a binary DAC of the same unit until less than
one count is left. Every decision depends on charge only, so no steady current flows while the line is
measured, and the line's total capacitance sets the step size but not the code.

```
 X[63:0] ──► row drivers ──IN/INB──► 64 bit cells ──Cu each──┐
 WSEL, WE, D ─► word-line and bit-line drivers ─► WL, BL, BLB │
                                                             LINE ──► preamp ─► StrongARM ─► SR latch ─► CMP
                            DAC 64,32,16,8,4,2,1 Cu ─────────┤   ▲  (REF, 208 Cu, on its other input)
                            half unit 0.5 Cu ────────────────┘   └── storage gates (line switches)
 CLK, RST_N ──► sequencer (SystemVerilog) ──► STORE, EN, DAC[6:0], HALF, STROBE_EN, WIN; CODE[6:0], VALID
```

## Results

Every figure below comes from the last run of `.ci/run` on a clean clone, at commit 4c567ce, that is `signoff
run signoff/dulmac.toml`, unless the row names another run. In that run 33 of the 34 rows and all four planted
faults passed, `signoff/dac.toml` and `signoff/array.toml` ended in SIGNOFF PASS, and `signoff/dulmac.toml`
ended in SIGNOFF OPEN, since the one row missed, `comparator_offset_long`, stands in `signoff/pending`. The
source column says what was simulated. "Extracted" means the drawn array's and the drawn DAC's capacitance-only
extraction among the schematics of the other blocks (comparator, line switches, row drivers and write
driver), which are not drawn yet. "Schematic" means a block bench that holds neither. "Model" means the Python
model with its parameters from block runs at the same corner (`model` bench). "RTL" means the sequencer in
Icarus, and "routed" the sequencer after the stock OpenROAD flow. `signoff` reports the extracted runs as met
on the schematic, since the blocks around the array and the DAC have no layout yet. Corners are those of the
limits file, tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C), ff_hot (1.98 V, 85 °C), sf_cold and fs_hot, and the
project's own ss_cold_cap_low (ss, 1.62 V, -40 °C, res high, cap low), where the unit is smallest against the
line's fixed parasitic. Every row without a corners key runs at all six.

| row | limit | result | corners | source |
|---|---|---|---|---|
| exact_codes, wrong codes on the pattern set at 160 MHz, eight codes back to back in one run a corner | 0 | 0 in all six runs | all six | extracted |
| hard_codes, wrong codes over the hard counts at 160 MHz | 0 | 0 | ss_cold, sf_cold | extracted |
| hard_codes_margin, the hard counts at 176 MHz | 0 | 0 | ss_cold | extracted |
| mismatch_codes, the pattern set with 2 mismatch samples | 0 | 0 in both runs | ss_cold | extracted |
| random_codes, wrong codes over four random conversions | 0 | 0 | tt | extracted |
| energy per conversion, analog blocks, row drivers and the buffers that drive them | ≤ 25 pJ | 23.9 pJ | tt | extracted |
| line_step, smallest line step per count | ≥ 7 mV | 7.80 mV | ss_cold | extracted |
| droop over 94 ns, patterns 5 and 6 | ≤ 0.25 count | 0.019 count | ff_hot | extracted |
| comparator_offset, residual sigma of 30 samples | ≤ 1 mV | 0.68, 0.54, 0.82, 0.55 and 0.75 mV | tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| storage_loop_phase_margin | ≥ 60° | 93.5° to 94.5° | all six | schematic |
| dac_weight_error, largest group error, 20 samples | ≤ 0.25 count | 0.103 count | ss_cold | extracted |
| dac_weight_sigma, sigma of the 64 group's error, 20 samples | 0.025 to 0.1 count | 0.042 count | ss_cold | extracted |
| stored_offset, sigma of 30 samples (reported) | none | 1.12 to 1.15 mV | tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| comparator_noise, the preamplifier's input noise estimate from `.noise`, without the latch and without kT/C (reported) | none | 246 µV at tt, 193 µV at ss_cold | tt, ss_cold | extracted |
| fast_codes, pattern set at 320 MHz (stretch) | 0 | 0 with the kit gates' netlists, fails with their extracted parasitics | tt | extracted |
| model_yield, share of 1,000 draws with all 65 counts exact | ≥ 99 % | 100 % | ss_cold | model |
| yield_older_mim_pct, the same with the older MIM mismatch figure (reported) | none | 98.9 % | ss_cold | model |
| model_agreement, LINE against its stored level after the share, model against transistors | ≤ 0.25 count | 0.039 count | tt | model and extracted |
| sequencer_bench, failures of the self-checking bench | 0 | 0 | logic | RTL |
| sequencer_reset, outputs unknown after reset | 0 | 0 | logic | RTL |
| flow_violations | 0 | 0 | slow and fast | routed |
| flow_slow_setup_slack, flow_fast_setup_slack | ≥ 0 ns | 0.083 and 0.012 ns | slow, fast | routed |
| flow_slow_hold_slack, flow_fast_hold_slack | ≥ 0 ns | 0.170 and 0.122 ns | slow, fast | routed |

Every row at every corner, generated from the same run, is in `doc/results.md`. The energy is the charge of
the analog supply, which feeds the analog blocks, the row drivers and the column's buffers that drive them
(EN, the DAC plate inverters, HALF, the storage gates, the strobe enable and CMP). The sequencer's logic and
the write path (the write enable gate, the data buffer and the write driver) are left out.

In that run the planted fault `fault_model` (the half unit drawn at a full unit's size in the schematic and
the layout) was caught by `model_yield`, which read 34 %, `fault_logic` (CODE loaded on the edge that
registers bit 0) by `sequencer_bench`, `fault_synchroniser` (the reset synchroniser removed) by
`reset_synchroniser`, and `fault_dac_group` (a 16-group unit wired to the 8 group's plate) by
`dac_weight_error`, which read 0.998 to 1.028 count in all 20 samples. `fault_dac_layout` (one 64-group unit
tied to the 32 group's plate) was caught by LVS of `signoff/dac.toml`. The design review's own rows are judged
in the same run.

| row | limit | result | corners | source |
|---|---|---|---|---|
| zero_weight_bottom, lowest bottom plate of a driven zero-weight row (R1) | within 20 mV of VSS | -9.8 to -4.0 mV | all six, patterns 1, 2 and 6 | extracted |
| zero_weight_top, highest bottom plate of a driven zero-weight row (R21) | within 20 mV of VSS | 8.7 to 15.0 mV | all six, patterns 1, 2 and 6 | extracted |
| zero_weight_shift, line shift from 63 driven zero-weight rows (R1) | ≤ 0.05 count | 0.011 count at most | all six | extracted |
| reset_synchroniser, register pins that RST_N reaches in the routed netlist (R23) | exactly 2 | 2, the synchroniser's flops | routed netlist | routed |
| store_pulses over the four conversions of the random run (R2) | exactly 4 | 4 | tt | extracted |
| strobe_delay, CLK fall to strobe (R2) | ≤ 0.76 ns | 0.73 ns with the kit gates' netlists, missed with their extracted parasitics | ss_cold | schematic |
| write_during_conversion, 32 rows written between bit 5 and bit 4 (R3) | 0 wrong codes | 0 | tt | extracted |
| storage_common_mode, error after 4 cycles from a 100 mV common offset, 10 samples (R4) | ≤ 0.4 mV | 0.057 mV | tt, 160 and 320 MHz | schematic |
| decision_time, strobe to CMP for half a count (R7) | ≤ 1.2 ns | 0.59 ns | ss_cold | schematic |
| supply_step_codes, 47, 32, 23 and 40 with 30 mV analog supply steps up and down (R17) | 0 wrong codes | 0 | ss_cold | extracted |
| supply_sensitivity, shift of LINE - REF per mV of analog supply step, half a count from balance (R17) | ≤ 0.005 count/mV | 0.00070 to 0.00101 count/mV | all six | extracted |
| line_step_cap_low, smallest line step per count (R18) | ≥ 7 mV | 7.53 mV | ss_cold_cap_low | extracted |
| comparator_offset_long, residual sigma of 30 samples with LINE and REF loaded like the 128-row line | ≤ 0.3 mV | 0.54 to 0.82 mV, missed and in `signoff/pending` | all six | schematic |

No row of the specification's limits file stands in `signoff/pending`. The hard counts are the counts whose
trials swing from at least 7.5 counts to half a count of the other sign (32, 16, 47, 8, 23, 40 and 55), chosen
by `benches/make_stimulus.py` from the trial residues of all 65 counts. The crossings of the specification's
ranges that the locked corners leave out are in `doc/crossed_corners.rst`, and the longer sweeps (every count,
and ten mismatch samples of the pattern set) in `doc/sweeps.rst`.

### Trial path at ss_cold

Each trial must settle on the line and reach the latch within one clock period. At ss_cold the period is
6.25 ns (5.68 ns at 176 MHz), shared as below.

| step | time after the CLK rise | source |
|---|---|---|
| controls change (`sequencer_output_ns`) | 1.575 ns | 2.25 times the kit's clock-to-Q of 0.70 ns; the routed sequencer takes 1.414 ns (`flow` bench) |
| line within 0.1 count of its level at the CLK fall | 2.77 ns at the latest (`line_settle`) | `hard_counts` at ss_cold and 176 MHz with the array and DAC extracted, in the clean-clone CI run at 4c567ce |
| preamplifier outputs released from the equaliser | 3.125 ns (2.84 ns at 176 MHz), the CLK fall | design |
| latch strobe | CLK fall + 0.73 ns | `decision` bench, schematic |
| CMP | strobe + 0.59 ns | `decision` bench, schematic |
| CMP needed at the sequencer's CMP port | next CLK rise - 0.56 ns (`cmp_setup_ns`) | 0.8 times the kit's clock-to-Q; the routed CMP path needs 0.263 ns (`flow` bench) |
| margin to the register's setup | 1.24 ns (0.96 ns at 176 MHz) | |

The strobe and CMP times come from the kit gates' netlists, which carry no junction areas or wiring, and
CMP is taken at the comparator, before the column's CMP buffer. With the gates' extracted parasitics the
strobe comes later and the margin is much smaller, and smallest at sf_cold.

The preamplifier output at the strobe, for half a count, was at least 28.1 mV over all half-count trials of
the hard counts in the same run (`strobe_difference`), with a count of 7.91 mV read from its line levels.

Every `hard_counts` run prints both figures, as `line_settle_ns` and `strobe_difference_mv`, reported by the
rows `line_settle` and `strobe_difference` at ss_cold and 176 MHz. LINE is judged against its level at the
CLK fall and only up to it, because the released preamplifier and the latch then kick it by up to a quarter
of a count. The bit 6 trial is left out, since it is applied a cycle before its decision. The difference is
read as the strobe rises through VDD/2, with the sign of the residue, so a wrong decision reads negative.

### Half-count margin

The `model` bench prints each term of the half-count margin in counts of LINE - REF at ss_cold, each from
its block run at that corner, and the model's yield over 1,000 draws. The datasheet (`doc/datasheet.md`)
gives the model's equation, its block runs and the terms.

### Sequencer and its flow

`rtl/sequencer.sv` releases RST_N through a two-flop synchroniser, and its first storage counts the two
synchroniser edges, so it still lasts sixteen cycles from the first edge after RST_N rises. Behind the
synchroniser the registers of the trial path (DAC, EN, HALF and STROBE_EN) are plain registers that reset
synchronously, with the reset on D, so those controls come straight from a register with nothing after Q.
The bit that CMP decides at an edge is registered a cycle early, and its select clears asynchronously, so
CMP reaches each DAC register through one multiplexer. STORE, WIN, CODE and VALID reset asynchronously from
the synchroniser's output, so no write is granted while RST_N is low, even with CLK stopped. RST_N must be
low across at least one CLK rise for the trial path's controls to take their reset values.
`benches/sequencer_bench.sv` runs the sequencer around a behavioural column in Icarus over all 65 counts,
write grants in and out of phase 0, a reset during a conversion and eight reset releases within one period,
and `benches/sequencer_reset.sv` counts the outputs that are unknown as RST_N falls and at the first CLK rise
with RST_N low.

`flow/run.sh` runs the kit's stock OpenROAD flow on sky130_fd_sc_hd at 160 MHz, with the slow
(ss_n40C_1v60) and fast (ff_100C_1v95) Liberty and a 5 % derate. The limits come from
`benches/sequencer.inc`, so the flow is held to the timing with which every whole-column bench runs:

| ports | limit | factor of the clock-to-Q | slow | fast |
|---|---|---|---|---|
| DAC, EN, HALF, STROBE_EN | `sequencer_output_ns` after CLK | 2.25 | 1.575 ns | 0.495 ns |
| STORE, WIN | `storage_output_ns` after CLK | 4.4 | 3.08 ns | 0.968 ns |
| CMP | `cmp_setup_ns` before CLK | 0.8 | 0.56 ns | 0.176 ns |

The factor of 2.25 is the larger of the routed ratios with the derate, 0.484 ns over 0.22 ns at the fast
corner (2.20) and 1.414 ns over 0.70 ns at the slow (2.02), and one factor holds at every corner. STORE
need only fall before the first trial's controls move, and WIN falls with it, so both are held to about half
the period of the fastest clock at the corner. The `flow` bench then times the routed design one corner at
a time with its own extraction, and counts the register pins that RST_N reaches in the routed netlist, which
must be the synchroniser's two (`reset_synchroniser`, design review R23).

| figure | slow | fast |
|---|---|---|
| worst trial-path control | DAC[3], 1.414 ns: clock tree 0.564, dfxtp_2 0.850 | HALF, 0.484 ns: clock tree 0.232, dfxtp_4 0.252 |
| STORE, WIN | 1.542 ns, 1.678 ns | 0.541 ns, 0.599 ns |
| CMP path slack | 0.297 ns | 0.201 ns |

The earlier design reset every register asynchronously, and its controls took 1.64 ns and 0.57 ns against a
limit of 1.85 times the clock-to-Q. That failure and the runs made on it are in `doc/design_failures.rst`.

### Drawn array

`layout/array.py` draws the 64 bit cells and two end dummies with gdstk into `build/gds/array.gds`, and
`signoff/array.toml` judges the drawing alone: DRC in KLayout's and Magic's decks, LVS against
`cells/array.spice`, capacitance-only extraction, and the `step` bench with the extracted array among the
other blocks' schematics. A row runs from the row drivers' side: IN, INB and WL on metal 1, the 6T core, the
AND gate, and the unit MIM at the right end under the metal 4 LINE. BL, BLB, VDD and VSS run along the column
in metal 2. `layout/plot.py` draws the pictures below from the built GDS.

| figure | limit | drawn | run |
|---|---|---|---|
| row pitch, cell | ≥ 3.5 µm | 3.5 µm, 17.99 µm by 3.5 µm | `layout/array.py` |
| DRC errors, KLayout and Magic | 0 | 0 | `signoff run signoff/array.toml` |
| LVS | match | 640 devices and 197 ports match | the same |
| line_step with the array extracted | ≥ 7 mV | 7.81 mV | the same, ss_cold |
| line_quiet, LINE to ground and quiet nets | ≤ 200 fF | 15.4 fF | the same, extracted |
| row_coupling, LINE to one row's IN, INB and WL | ≤ 9 aF | 3.3 aF | the same, extracted |
| LINE to a unit's own bottom plate outside the MIM (reported) | none | 0.34 fF a unit | the same, extracted |
| BL and BLB end to end | ≤ 60 Ω | 47 Ω, 0.6 µm of metal 2 | drawn width |
| the planted fault `fault_layout`, one unit's top-plate contact left out | lvs fails | caught | the same |

The 0.34 fF from LINE to each unit's own plate is the metal 4 over the MIM, which extraction counts beside
the MIM itself. `unit()` in `layout/array.py` draws that strip with every unit, and the DAC's script draws its
units with the same function, so that a group and its count of drawn cells move the same charge.
`signoff/dulmac.toml` lists the array with its layout, so every whole-column bench and `dac_weights` simulate
the extracted array. A run with `--schematic` takes schematics without straps for both. The benches probe the bottom plates by their extracted names, such as
`xcell1_bot`, which a `--schematic` run does not have.

![the drawn array, row 0 on the left](doc/array.png)

![one row: the 6T core, the AND gate and the unit MIM](doc/bitcell.png)

### Drawn DAC

`layout/dac.py` draws the DAC with REF's capacitor into `build/gds/dac.gds`, from the unit of
`layout/array.py`: 21 columns of 16 units at 5.0 µm by 3.5 µm inside a ring of dummy units with both plates on
VSS, and the 16 plate inverters below. Eight LINE columns hold one group each, the 64 group in four and the
32 group in two, and the two middle columns hold the 16 group and the 8, 4, 2 and 1 groups and the half unit.
REF's 13 columns (136 units on VDD, 72 on VSS) are interleaved with them, and every net is point-symmetric
about the centre. Each unit's plate leaves on its own metal 3 arm to a metal 1 track of its column, the
tracks reach metal 2 buses below the array, and each bus spans only its own tracks and inverter. LINE and REF
run over their own units only and leave above the array, LINE on metal 5 and REF on metal 4.
`signoff/dac.toml` judges the drawing alone, and `signoff/dulmac.toml` lists the DAC with its layout, so
every whole-column bench, `dac_weights` and the model's block runs simulate it extracted. The comparator,
the line switches, the row drivers and the write driver are still schematics.

| figure | limit | drawn | run |
|---|---|---|---|
| size | none | 113.7 µm by 84.8 µm, 9,642 µm² | `signoff run signoff/dac.toml` |
| DRC errors, KLayout and Magic | 0 | 0 | the same |
| LVS | match | 38 merged devices and 20 nets match | the same |
| dac_ratio, each group and the half unit against its share of the DAC's mean unit | ≤ 0.1 count | 0.024 count, the half unit | the same, ss_cold |
| LINE to a group's plate outside the MIMs, per unit (reported) | none | 0.344 (64 and 32 groups), 0.348 (16), 0.353 (8), 0.355 (4), 0.369 (2), 0.366 (1) and 0.256 fF (half unit) | the same, extracted |
| plate wiring of the eight plate nets | none | 275 fF in all | `build/extracted/dac.spice` |
| LINE to VDD and VSS, and to REF | none | 26 fF and 23 fF | the same |
| the planted fault `fault_dac_layout`, one 64-group unit on the 32 group's plate | lvs fails | caught | `signoff run signoff/dac.toml` |

The interior drawn cell reads 0.341 fF a unit in the array's extraction. The first drawing mixed the groups in
every column and needed shields over the tracks, and its plate wiring failed the settling of `dac_ratio`
(`doc/design_failures.rst`).

![the drawn DAC, LINE and REF on top and the plate inverters below](doc/dac.png)

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45 (XSPICE and
d_cosim), Icarus Verilog, OpenROAD and Yosys, the kit's stock OpenROAD flow under `FLOW_HOME`, the SKY130 kit
under `PDK_ROOT`, and Python 3 with numpy, scipy, pytest and gdstk (matplotlib for the plots only). The
datasheet is `doc/datasheet.md`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF
OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make patterns` | builds the sequencer and converts the pattern set back to back on the whole column at tt (`pattern_set`), printing the codes |
| `make gds` | draws the array and the DAC into `build/gds/array.gds` and `build/gds/dac.gds` |
| `make pictures` | draws `doc/array.png`, `doc/bitcell.png` and `doc/dac.png` from the built GDS, with KLayout's Python |
| `make test` | runs the pytest tests, builds the sequencer and the GDS, and runs `signoff run` on every configuration in `signoff/` side by side |
| `make every-count` | converts every count from 0 to 64 back to back at ss_cold, sf_cold and ss_cold_cap_low, in five runs of thirteen counts a corner |
| `make mismatch-sweep` | converts the pattern set at ss_cold with ten fixed-seed mismatch samples, one run a sample |
| `make clock-margin` | converts the hard counts at ss_cold with 200, 220 and 240 MHz clocks, printing the codes read at each clock |
| `make crossed` | runs each block's shortest bench at the crossings of the specification's ranges |
| `make sequencer-bench` | runs the sequencer's self-checking bench and reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on the sequencer into `build/flow` |
| `python3 doc/results.py build/signoff 'run'` | writes `doc/results.md` from the values of a `signoff run` of both configurations |
| `make plots` | runs the pattern bench and the model at ss_cold and draws `doc/conversion.png`, `doc/model_codes.png` and `doc/offset.png` with matplotlib |

`.ci/run` installs what it uses and runs `make test`, then prints `signoff/pending`. The four sweeps are
not part of CI.

The last `.ci/run` on a clean clone, at commit 4c567ce, took 14.4 minutes on 8 cores and 100 CPU-minutes, user
and system time from `/usr/bin/time`, with `signoff/array.toml` and `signoff/dac.toml` run beside
`signoff/dulmac.toml` and the extracted array and DAC in every whole-column bench. It exited 0. The run
before, at commit c5a178b with the same circuits, took 19.9 minutes and 136 CPU-minutes. CI aims at 30 minutes
and 200 CPU-minutes, and both are met. On a machine of 2 cores the same CPU time needs at least 50 minutes,
within the 120-minute cut-off, and no run on 2 cores has been made, so the aim of half the cut-off stands in
`signoff/pending`. An earlier run, at commit 7522313 with the DAC as a schematic, took 19.4 minutes and 130.5
CPU-minutes, and the per-bench table below comes from it. The commit before the pattern set moved into one run
a corner, e8ebec3, took 24.6 minutes and 165 CPU-minutes in a clean-clone run on an idle 8-core machine, and
its figures, made at 3a6647e on the machine of the run above, took 38.9 minutes and 262.0 CPU-minutes. The
table gives each bench's runs in the run at 7522313, timed from each run's deck to its last output.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| `pattern_set` (six corners at 160 MHz, tt at 320 MHz, two mismatch samples at ss_cold) | 9 | 6.8, 7.75 at most | 61.6 |
| `hard_counts` | 3 | 5.3 | 16.0 |
| `offset` | 150 | 0.05 | 6.9 |
| `zero_rows` | 6 | 0.93 | 5.6 |
| `dac_weights` | 20 | 0.23 | 4.6 |
| `random` | 1 | 3.8 | 3.8 |
| `agreement`: its block runs and seven short pattern runs, four at a time | 1 | 3.4 of wall time | about 7 |
| `model`: its block runs, four at a time, and 1,000 draws | 1 | 2.8 of wall time | about 6 |
| `step`, at ss_cold and ss_cold_cap_low | 2 | 1.6 | 3.1 |
| `flow`, the stock OpenROAD flow on one thread and the timing of two corners | 1 | 2.9 | 2.9 |
| `droop` | 1 | 2.3 | 2.3 |
| `supply_step` | 1 | 2.2 | 2.2 |
| `write_hold` | 1 | 1.3 | 1.3 |
| `storage` | 20 | 0.05 | 0.9 |
| `supply_sensitivity` | 6 | 0.10 | 0.6 |
| `noise`, `storage_loop`, `decision`, `sequencer` | 10 | under 0.1 | 0.3 |
| the planted faults: `dac_weights`, `model`, the sequencer bench and the flow again, in copies of the project | | | 149 s of wall time |
| `signoff/array.toml`: DRC, LVS, extraction, `step` at ss_cold, `parasitics`, the planted layout fault | | | about 3 |

The CPU time of the model and agreement benches is from `signoff sim` runs of each alone, 6.1 CPU-minutes
for `model` at ss_cold and 6.9 for `agreement` at tt.

The whole-column pattern set holds about half of the time. One `pattern_set` run is 161.5 clock periods
long at 160 MHz (166.5 at 320 MHz): the sixteen cycles of storage after reset with the writes of the count
of 27, its conversion, and then for each of the seven patterns a grant, its write and its conversion. It
replaces seven runs of 48.5 periods, each of which repeated the first storage and the count of 27, so the
pattern set now takes 62 CPU-minutes in place of 154. The longest single run, a `pattern_set` run at
ff_hot, took 7.75 minutes against its 20-minute time-out. The column decks' maximum step follows
the control budget, so the larger `sequencer_output_ns` also lengthened it.

Cuts made, in the order tried, each measured on a clean clone:

| cut | CPU-minutes after it |
|---|---|
| KLU and bypass, a maximum step from the clock-to-output, a coarse and fine offset search, four random conversions | 289 |
| the comparator's delay gate clocked only while decisions are enabled, one write enable for the rows, a pattern write of four cycles in place of seven | 227 |
| the offset found by one successive-approximation search, two mismatch samples in place of three, 10 ns less storage in `zero_rows` | 200.2 |
| the drawn array's configuration beside the column's (an addition, not a cut) | 222 |
| every whole-column bench and `dac_weights` on the extracted array (an addition, not a cut) | 247.5 |
| bypass in `dac_weights`, whose 56 idle rows are static | 226.5 |
| the model, its agreement, the flow and the planted model and logic faults (an addition, not a cut) | 240.1 |
| the model's and the agreement's block decks four at a time (wall time only), with the slow corner with small capacitors, the supply benches and the later offset read (additions) | 262.0 |
| the pattern set converted back to back in one run a corner, in place of one run a pattern, and the sequencer's larger control budget, which lengthens the column decks' maximum step | 130.5 |

Tried and not kept: `set xtrtol=7`, which keeps ngspice's default step tolerance where XSPICE bridges lower
it to 1, took 37 % off a pattern run at tt, but at ss_cold the latch resolved a preamplifier output of
+27 mV low, and all seven hard counts and the count of 27 read one off. A smooth clock source in place of
the pulse, which has breakpoints at every edge, took 14 % of the time points away but added 1.5 % Newton
iterations, and saved 3 % of the time. `vntol` at 10 µV and `abstol` at 0.1 nA saved nothing. A larger maximum step in `step`,
`zero_rows`, `droop` and `dac_weights` moved their figures (the 64 group's weight by 0.027 count at 500 ps).
`set xtrtol=2` took 19 % of the Newton iterations off a pattern run at tt, but in the hard counts at ss_cold
and 176 MHz it moved the latch strobe by up to 68 ps and the preamplifier output at the strobe by up to
25 mV against the tolerance of 1, so it was not kept. `method=gear` took 32 % more iterations than the
trapezoidal rule, and a 100 ps maximum step in `offset` moved a sample's residual by up to 1.5 mV.

## Design

Each bit cell is a 6T SRAM cell with a three-transistor AND gate that drives the bottom plate of its unit
capacitor in all four states of row and weight: the row level through a PMOS gated by QB when the weight is
1, VSS through an NMOS gated by INB when the row is idle, and VSS through an NMOS gated by QB when the weight
is 0. The specification describes a two-transistor gate, which leaves the plate of a driven zero-weight row
floating, so that the line's fall pulls it below VSS and the code of pattern 6 reads about 5 (design review
R1). The third transistor is the smallest change that keeps the count exact.

At reset every DAC group's bottom plate is high and the half unit's is low. When the rows are driven, the
half unit rises and the 64 group falls in the same cycle, so the line moves by N + 0.5 - 64 counts and every
comparison sees at least half a count. Each later trial lowers one group, and a decision of LINE above REF
keeps it low. During storage the line switches close the preamplifier in unity feedback onto LINE and REF,
so the line's reset level is the preamplifier's output common mode and its offset is held on the two
capacitors. REF's capacitor, 208 drawn units, holds 7.6 % more than the line at tt (2,175 fF against 2,021 fF
in a `model` run at tt), since the preamplifier input loads both. 136 of its units sit on VDD and the rest on VSS, the share that the line's
plates at VDD hold near balance, so that a step of the analog supply after storage moves REF as far as the
line.

In each decision cycle the preamplifier outputs are shorted by a PMOS while CLK is high, so that every trial
starts from equal outputs whatever the last residue was, and the DAC settles meanwhile. The latch strobe
follows the CLK fall through a NAND2B, a kit delay gate and a NOR2, 0.73 ns at ss_cold and 0.47 ns at ff_hot
with the kit gates' netlists, and later with their extracted parasitics. With the netlists' delays the
released preamplifier has about 0.65 ns and 0.42 ns to build up the new residue. The NAND2B holds the delay
gate's input high while decisions are disabled, so that it does not switch in the storage and write cycles.
The plate inverters are scaled with their groups: PMOS of 20, 10, 5 and 2.5 µm for the 64, 32, 16 and 8
groups.

| phase | event |
|---|---|
| 0 to 3 | STORE high, the storage loop settles; EN low, DAC all high, half unit low |
| 4 | STORE falls and the line floats |
| 5 | EN rises, the half unit rises and the 64 group falls |
| 6 to 12 | one decision a cycle, bits 6 to 0, the latch strobed while CLK is low |
| 14 | CODE loaded one edge after bit 0 is registered, VALID high for one cycle; EN falls, DAC returns high |
| 15 | settling before the next storage |

A write is granted, never taken. While the sequencer is in phase 0, a WE sampled high holds it in storage and
raises WIN, and it stays there while WE is high. Word lines and both bit-line drivers are gated by WIN, so a
WE raised during a conversion changes nothing until the next phase 0. Once WE is sampled low, WIN falls and
four full storage cycles run before the next conversion. Users keep WE high until they sample WIN high.

The storage after reset lasts sixteen cycles, because the line may start far from its stored level. A write
is granted at any time within it, and never shortens it: while WE or WIN is high the count stops at twelve,
so four full storage cycles still follow the grant.

| port | direction | function |
|---|---|---|
| VDD, VDDD, VSS | supply | 1.62 to 1.98 V; VDD feeds the analog blocks, the row drivers and the kit buffers that drive them, and VDDD feeds the write enable gate, the data buffer and the write driver |
| CLK | in | 160 MHz clock, 16 cycles a conversion |
| RST_N | in | reset, low active; STORE, WIN, CODE and VALID take their reset values at once, and the other controls at the first CLK rise with RST_N low, so RST_N must be low across at least one CLK rise; the first storage after it lasts 16 cycles |
| X[63:0] | in | row inputs, stable from phase 4 to phase 14 |
| WSEL[63:0], WE, D | in | weight write: rows with WSEL high take D while WE and WIN are high |
| WIN | out | write grant |
| CODE[6:0], VALID | out | the count, and a one-cycle flag when it is new |

The sequencer runs in Icarus through ngspice's d_cosim. Its inputs cross adc_bridges whose two thresholds are
both VDD/2, so no edge is read as unknown. Its control outputs reach the analog blocks through kit buffers at the
limits to which the flow holds the routed sequencer, clock tree and register together: DAC, EN, HALF and
STROBE_EN `sequencer_output_ns` after CLK, 2.25 times the register's clock-to-Q at the corner
(`logic_clock_to_q_ns`), and STORE and WIN `storage_output_ns`, 4.4 times it. CMP reaches the logic `cmp_setup_ns` (0.8 times the clock-to-Q, from the routed CMP path) later than
CLK would, so a decision later than the register's setup time is missed in simulation as it would be in
silicon. The latch strobe and the equaliser are kit gates inside the comparator, driven by CLK and the
registered enable, so they never cross a bridge. The d_cosim delay carries all of the clock-to-output but 80
ps, and the column decks' maximum time step is 50 ps under it, because an output that Icarus makes inside a
step would otherwise reverse the shim's time.

The design review of the plan and its fixes are in `doc/design_review.rst`, and each design failure met in
simulation is in `doc/design_failures.rst`.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a file: `bitcell`, `array` (the LVS schematic), `row_driver`, `write_driver`, `line_switch`, `dac`, `comparator`, `column` |
| `layout/` | `array.py` and `dac.py`, the gdstk scripts of the drawn array and DAC, and `plot.py`, their pictures |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `model/` | the Python model of one conversion, the block runs that set its parameters, the fit of the DAC's group weights and the reader of ngspice's wrdata tables |
| `flow/` | the OpenROAD flow's configuration, constraints and script, and the `flow` bench |
| `benches/` | ngspice decks, their stimulus generator, the measurement scripts that the decks' post steps run, the command benches of the model and the agreement, and the sequencer's SystemVerilog benches |
| `benches/rows/` | the row stimulus of the whole-column decks and the expected codes of `random`, written by `benches/make_stimulus.py` (`make stimulus`) and committed |
| `signoff/` | `dulmac.toml`, `array.toml`, `dac.toml`, the locked limits files and the pending list |
| `benches/sweeps.toml`, `benches/crossed.toml` | configurations of the sweeps outside CI, which include `signoff/dulmac.toml` |
| `tests/` | pytest tests of the measurement and stimulus code, and `faults/`, the planted faults |
| `doc/` | the datasheet, the design review table, the design failure notes, the crossed corners, the sweeps and the plots with their script |
