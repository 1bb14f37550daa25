Sweeps
======

Two sweeps are longer than CI can hold. Both run as make targets on the whole column with the drawn
array's extracted netlist, and their results are recorded here, failures too.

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

These runs were made at commit 97699db, with 140 of REF's units on VDD, the column's control buffers on the
analog supply, the array extracted and ``cmp_setup_ns`` from the routed CMP path (0.56 ns at the three
corners). The same sweep read every count right at ss_cold and sf_cold three times before: at commit 92ee41e
with REF on VSS in full, on the extracted array with ``cmp_setup_ns`` at 0.15 ns, and on the schematics with
estimated wire loads before the array was drawn.

Mismatch
--------

``make mismatch-sweep`` converts the pattern set at ss_cold and 160 MHz with ten fixed-seed mismatch samples
(signoff's seeds 1 to 10), with the array extracted. Each run first converts the count of 27, then its
pattern, so a run reads two codes.

Every one of the 70 runs read both codes right.

======= ===== ========== ============
pattern count runs       wrong codes
======= ===== ========== ============
0       0     10 samples 0
1       1     10 samples 0
2       1     10 samples 0
3       32    10 samples 0
4       63    10 samples 0
5       64    10 samples 0
6       0     10 samples 0
======= ===== ========== ============

These runs were made at commit 77bdfab, with 140 of REF's units on VDD, the column's control buffers on the
analog supply, the reset synchroniser and ``cmp_setup_ns`` from the routed CMP path (0.56 ns at ss_cold).
The same sweep read every code right twice before: on the extracted array before the reset synchroniser,
with ``cmp_setup_ns`` at 0.15 ns, and on the schematics with estimated wire loads, with the earlier
dlygate4sd1 strobe gate and once more without mismatch, in all 77 runs.
