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
                            DAC 64,32,16,8,4,2,1 Cu ─────────┤   ▲  (REF, about 220 Cu, on its other input)
                            half unit 0.5 Cu ────────────────┘   └── storage gates (line switches)
 CLK, RST_N ──► sequencer (SystemVerilog) ──► STORE, EN, DAC[6:0], HALF, STROBE_EN, WIN; CODE[6:0], VALID
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone, that is `signoff run
signoff/dulmac.toml`, on the schematics with estimated wire loads. Nothing is drawn or extracted yet, and the
Python model is not built, so no figure comes from the model. Corners are those of the limits file: tt
(1.8 V, 27 °C), ss_cold (1.62 V, -40 °C), ff_hot (1.98 V, 85 °C), sf_cold and fs_hot.

| row | limit | result | corners | source |
|---|---|---|---|---|
| exact_codes, wrong codes on the pattern set at 160 MHz | 0 | 0 in all 35 runs | all five | schematic |
| random_codes, wrong codes over ten random conversions | 0 | 0 | tt | schematic |
| energy per conversion, analog blocks and row drivers | ≤ 25 pJ | 20.8 pJ | tt | schematic |
| line_step, smallest line step per count | ≥ 7 mV | 7.53 mV | ss_cold | schematic |
| droop over 94 ns, patterns 5 and 6 | ≤ 0.25 count | 0.038 count | ff_hot | schematic |
| comparator_offset, residual sigma of 30 samples | ≤ 1 mV | 0.49 to 0.67 mV | all five | schematic |
| storage_loop_phase_margin | ≥ 60° | 93.6° to 94.6° | all five | schematic |
| stored_offset, sigma of 30 samples (reported) | none | 0.97 to 0.99 mV | all five | schematic |
| fast_codes, pattern set at 320 MHz (stretch) | 0 | 1 wrong code (pattern 3), others 0 | tt | schematic |
| model_yield, model_agreement | ≥ 99 %, ≤ 0.25 count | not built | | |
| sequencer_bench, sequencer_reset, flow rows | 0, ≥ 0 ns | not built | | |

The design review's own rows are judged in the same run.

| row | limit | result | corners |
|---|---|---|---|
| zero_weight_bottom, lowest bottom plate of a driven zero-weight row (R1) | within 20 mV of VSS | -10.1 to -4.9 mV | all five, patterns 1, 2 and 6 |
| zero_weight_shift, line shift from 63 driven zero-weight rows (R1) | ≤ 0.05 count | 0.0006 count | all five |
| store_pulses over 160 cycles (R2) | exactly 10 | 10 | tt |
| strobe_delay, CLK fall to strobe (R2) | ≤ 0.76 ns | 0.22 ns | ss_cold |
| write_during_conversion, 32 rows written between bit 5 and bit 4 (R3) | 0 wrong codes | 0 | tt |
| storage_common_mode, error after 4 cycles from a 100 mV common offset, 10 samples (R4) | ≤ 0.4 mV | 0.097 mV | tt, 160 and 320 MHz |
| decision_time, strobe to CMP for half a count (R7) | ≤ 1.2 ns | 0.58 ns | ss_cold |

The rows and parts not built yet stand in `signoff/pending`. The random bench runs ten conversions, 160
cycles, so that the same run also counts the STORE pulses of R2.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45
(XSPICE and d_cosim), Icarus Verilog, the SKY130 kit under `PDK_ROOT`, and Python 3 with numpy, scipy,
pytest and gdstk. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make patterns` | builds the sequencer and converts the pattern set on the whole column at tt, printing the codes |
| `make test` | runs the pytest tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it uses and runs `make test`, then prints `signoff/pending`.

One pattern run took 4.3 to 4.7 minutes at ss_cold while eight runs shared the machine (256 to 284 s in the
CI run above), and the random run of 1.06 µs took 14 minutes. The whole of `.ci/run` took 32 minutes on 8
cores.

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
capacitors. REF's capacitor equals the line's total, about 220 units.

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

| port | direction | function |
|---|---|---|
| VDD, VDDD, VSS | supply | 1.62 to 1.98 V; VDD feeds the analog blocks and row drivers, VDDD the kit buffers and the write driver |
| CLK | in | 160 MHz clock, 16 cycles a conversion |
| RST_N | in | asynchronous reset, low active; the first storage after it lasts 16 cycles |
| X[63:0] | in | row inputs, stable from phase 4 to phase 14 |
| WSEL[63:0], WE, D | in | weight write: rows with WSEL high take D while WE and WIN are high |
| WIN | out | write grant |
| CODE[6:0], VALID | out | the count, and a one-cycle flag when it is new |

The sequencer runs in Icarus through ngspice's d_cosim. Its inputs cross adc_bridges whose two thresholds
are both VDD/2, so no edge is read as unknown. Its control outputs reach the analog blocks through kit
buffers `sequencer_output_ns` after CLK, 1.85 times the register's clock-to-Q at the corner
(`logic_clock_to_q_ns`), which is the clock-to-output limit that the routed sequencer will have to meet with
its clock tree and output buffers. CMP reaches the logic `cmp_setup_ns` (0.15 ns) later than CLK would, so a
decision later than the register's setup time is missed in simulation as it would be in silicon. The latch
strobe is a kit NOR2 of CLK and the registered enable, so it never crosses a bridge.

The design review of the plan and its fixes are in `doc/design_review.rst`, and each design failure met in
simulation is in `doc/design_failures.rst`.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a file: `bitcell`, `array`, `row_driver`, `write_driver`, `line_switch`, `dac`, `comparator`, `column` |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, their stimulus generator and the measurement scripts that the decks' post steps run |
| `signoff/` | `dulmac.toml`, the locked limits file and the pending list |
| `tests/` | pytest tests of the measurement and stimulus code |
| `doc/` | the design review table and the design failure notes |
