Sweeps
======

Two sweeps are longer than CI can hold. Both run on the schematics with estimated wire loads, as make
targets, and their results are recorded here, failures too.

Every count
-----------

``make every-count`` converts every count from 0 to 64 back to back on the whole column at ss_cold and
sf_cold with a 160 MHz clock. Each corner takes five runs of thirteen consecutive counts
(``benches/every_count.sp``, configuration ``benches/sweeps.toml``), which go side by side. Every run writes
all weights to 1 during the storage after reset, then drives, for a count N, the rows whose index times 27
modulo 64 is below N, so the driven rows are spread over the column.

Every code was read as its count, at both corners.

========= ========== ============ ===========
corner    counts     codes read   wrong codes
========= ========== ============ ===========
ss_cold   0 to 12    0 to 12      0
ss_cold   13 to 25   13 to 25     0
ss_cold   26 to 38   26 to 38     0
ss_cold   39 to 51   39 to 51     0
ss_cold   52 to 64   52 to 64     0
sf_cold   0 to 12    0 to 12      0
sf_cold   13 to 25   13 to 25     0
sf_cold   26 to 38   26 to 38     0
sf_cold   39 to 51   39 to 51     0
sf_cold   52 to 64   52 to 64     0
========= ========== ============ ===========

These runs were made with the design as it stands: the strobe's delay gate clocked only while decisions
are enabled, and one write enable for the rows. The mismatch sweep below came before both changes, with the
earlier dlygate4sd1 strobe gate, whose strobe came 0.25 ns sooner at ss_cold than now.

Mismatch
--------

``make mismatch-sweep`` converts the pattern set at ss_cold and 160 MHz with ten fixed-seed mismatch samples
(signoff's seeds 1 to 10), and once without mismatch. Each run first converts the count of 27, then its
pattern, so a run reads two codes.

Every one of the 77 runs read both codes right.

======= ===== =================== ============================
pattern count runs                wrong codes
======= ===== =================== ============================
0       0     nominal, 10 samples 0
1       1     nominal, 10 samples 0
2       1     nominal, 10 samples 0
3       32    nominal, 10 samples 0
4       63    nominal, 10 samples 0
5       64    nominal, 10 samples 0
6       0     nominal, 10 samples 0
======= ===== =================== ============================

The recorded run used the target's earlier form, ``signoff sim signoff/dulmac.toml patterns --corner
ss_cold --at pattern=0,1,2,3,4,5,6 --at clock_mhz=160 --samples 10``. It also judged ``zero_weight_bottom``
at patterns 3, 4 and 5, whose probed rows hold a weight of 1 there, so the command exited with an error
although every code was right. The target now runs the same deck and samples through a bench of its own in
``benches/sweeps.toml``. The run had the dlygate4sd1 strobe gate, as the every-count runs above.
