Sweeps
======

Three sweeps are longer than CI can hold. All run as make targets on the whole column with the extracted
netlists of the drawn blocks, and their results are recorded here, failures too.

Every count
-----------

``make every-count`` converts every count from 0 to 64 back to back on the whole column at ss_cold,
sf_cold and ss_cold_cap_low with a 160 MHz clock. Each corner takes five runs of thirteen consecutive counts
(``benches/every_count.sp``, configuration ``benches/sweeps.toml``), which go side by side. Every run writes
all weights to 1 during the storage after reset, then drives, for a count N, the rows whose index times 27
modulo 64 is below N, so the driven rows are spread over the column.

ss_cold_cap_low is the slow corner with small capacitors (ss, 1.62 V, -40 °C, res high, cap low), where
the line step is smallest.

Every code was read as its count, at all three corners.

=============== ========== ============ ===========
corner          counts     codes read   wrong codes
=============== ========== ============ ===========
ss_cold         0 to 12    0 to 12      0
ss_cold         13 to 25   13 to 25     0
ss_cold         26 to 38   26 to 38     0
ss_cold         39 to 51   39 to 51     0
ss_cold         52 to 64   52 to 64     0
sf_cold         0 to 12    0 to 12      0
sf_cold         13 to 25   13 to 25     0
sf_cold         26 to 38   26 to 38     0
sf_cold         39 to 51   39 to 51     0
sf_cold         52 to 64   52 to 64     0
ss_cold_cap_low 0 to 12    0 to 12      0
ss_cold_cap_low 13 to 25   13 to 25     0
ss_cold_cap_low 26 to 38   26 to 38     0
ss_cold_cap_low 39 to 51   39 to 51     0
ss_cold_cap_low 52 to 64   52 to 64     0
=============== ========== ============ ===========

These runs were made at commit 13ce477, with the array and the DAC both extracted, the trial path's controls
at 2.25 times the register's clock-to-Q (1.575 ns at the three corners) and STORE and WIN at 4.4 times it
(3.08 ns), the budgets to which the routed sequencer is held. The same sweep read every count right five times
before: at commit 7522313 with the DAC as a schematic with estimated strap and wire loads, at commit 97699db
with the controls at 1.295 ns and 140 of REF's units on VDD, at commit 92ee41e with REF on VSS in full, on the
extracted array with ``cmp_setup_ns`` at 0.15 ns, and on the schematics with estimated wire loads before the
array was drawn.

Mismatch
--------

``make mismatch-sweep`` converts the pattern set back to back at ss_cold and 160 MHz with ten fixed-seed
mismatch samples (signoff's seeds 1 to 10), with the array extracted (``pattern_set_samples`` in
``benches/sweeps.toml``). Each run converts the count of 27 and then the seven patterns, each after its own
weight write, so a run reads eight codes.

Every one of the ten runs read all eight codes right, 27, 0, 32, 1, 63, 0, 64 and 1, so 80 codes in all.

These runs were made at commit 7522313, with the control budgets of the every-count sweep above and the DAC
as a schematic with estimated strap and wire loads. They were not rerun with the DAC extracted. The same
patterns read every code right in the earlier sweeps, which converted one pattern a run after the count of
27: at commit 77bdfab with 140 of REF's units on VDD and the controls at 1.295 ns, on the extracted array before the
reset synchroniser with ``cmp_setup_ns`` at 0.15 ns, and on the schematics with estimated wire loads.

Clock margin
------------

``make clock-margin`` converts the hard counts back to back on the whole column at ss_cold with 200, 220
and 240 MHz clocks, one run a clock and up to three side by side, into ``build/sweeps/clock_margin``
(``hard_counts`` in ``signoff/dulmac.toml``). It prints the codes read at each clock beside the expected
ones, and each run's log holds ``line_settle_ns`` and ``strobe_difference_mv`` as at 176 MHz. A run whose
LINE lies more than half a count off its decided trials at the CLK falls prints its codes and then fails,
since neither margin can be read from it.

The sweep has not been run.
