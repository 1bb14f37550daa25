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

RESULTS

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

TIMES

## Design

DESIGN

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a file: `bitcell`, `array`, `row_driver`, `write_driver`, `line_switch`, `dac`, `comparator`, `column` |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, their stimulus generator and the measurement scripts that the decks' post steps run |
| `signoff/` | `dulmac.toml`, the locked limits file and the pending list |
| `tests/` | pytest tests of the measurement and stimulus code |
| `doc/` | the design review table and the design failure notes |
