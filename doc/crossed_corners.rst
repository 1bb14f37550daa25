Crossed corners
===============

The locked corners pair slow process with low supply and cold, and fast process with high supply and hot.
The crossings below pair them the other ways that the specification's range of 1.62 to 1.98 V and -40 to
85 °C allows, and set the passives against the process. Each block's shortest bench is run once at every
crossing, on the schematics with estimated wire loads and without mismatch. A crossing is not a signed-off
corner, so CI never runs it, and each figure is compared with the limit that its row holds at its own
corners as a check of robustness.

Crossings
---------

The crossings are defined in ``benches/crossed.toml``, which includes ``signoff/dulmac.toml`` and lies
outside ``signoff/``. ``logic_clock_to_q_ns`` follows the locked file's rule. The ss and sf crossings take
the clock-to-Q of ss_n40C_1v60, and the ff and fs crossings that of tt_025C_1v80.

===================== ======= ====== ======= =========== =======================
crossing              process VDD, V T, °C   res, cap    logic_clock_to_q_ns
===================== ======= ====== ======= =========== =======================
ss_fast_supply_hot    ss      1.98   85      high        0.70
ff_slow_supply_cold   ff      1.62   -40     low         0.33
ff_slow_supply_hot    ff      1.62   85      low         0.33
sf_fast_supply_cold   sf      1.98   -40     typical     0.70
fs_slow_supply_hot    fs      1.62   85      typical     0.33
ss_passives_low       ss      1.62   -40     low         0.70
ff_passives_high      ff      1.98   85      high        0.33
===================== ======= ====== ======= =========== =======================

Benches and limits
------------------

``make crossed`` runs, one bench after another, ``signoff sim benches/crossed.toml BENCH --corner
CROSSINGS --samples 0 -j 2 --out build/crossed/BENCH`` with the seven crossings in ``CROSSINGS``, and adds
``--at clock_mhz=160`` for ``storage``. At most two ngspice runs are active at once. The 56 runs took 73
minutes on a shared machine.

============ ======================================= ========================= ==================== ==========
bench        blocks                                  figure                    limit                applies at
============ ======================================= ========================= ==================== ==========
decision     comparator latch, strobe gate           clock_fall_to_strobe_ns   at most 0.76 ns      every crossing
decision     comparator latch, SR latch              strobe_to_cmp_ns          at most 1.2 ns       every crossing
storage_loop preamplifier, line switches             phase_margin_deg          at least 60°         every crossing
offset       comparator                              residual_mv               at most 1 mV         every crossing
storage      line switches, preamplifier             error_4_mv                at most 0.4 mV       every crossing
step         array, DAC                              mv_per_count              at least 7 mV        1.62 V crossings
zero_rows    write driver, bit cells, row drivers    shift_counts              at most 0.05 count   every crossing
droop        line switches                           counts                    at most 0.25 count   85 °C crossings
dac_weights  DAC                                     max_error_counts          at most 0.25 count   every crossing
============ ======================================= ========================= ==================== ==========

The step limit is the specification's for 1.62 V, and the step grows with the supply, so at 1.98 V the
figure is printed and not judged. The droop limit is the specification's for 85 °C, so at -40 °C the figure is
printed and not judged. Without mismatch, ``residual_mv`` is the systematic residual offset, which is set
against the 1 mV that bounds the offset's sigma. ``storage`` measures the stored difference of two equal
halves, which without mismatch stays under 2e-9 mV at every crossing, so its row is met here without telling
anything. Its judged form needs the row's 10 samples. ``zero_rows`` first writes all 64 rows to one and then
to zero, and ``step`` writes them to zero and then to one, so the 64-row write in both directions is shown
by their figures. A failed zero write would leave about a count of shift for each row.

Results
-------

Every one of the 56 runs completed, and every figure that applies meets its limit. Figures in parentheses
are printed and not judged.

===================== ======== ======== ======= ======== ========== ======= ========= ========== ========
crossing              strobe,  decision phase   offset,  storage,   step,   zero row  droop,     DAC
                      ns       ns       margin  mV       mV         mV      shift     count      error,
                                        °                                   count                count
===================== ======== ======== ======= ======== ========== ======= ========= ========== ========
limit                 ≤ 0.76   ≤ 1.2    ≥ 60    ≤ 1      ≤ 0.4      ≥ 7     ≤ 0.05    ≤ 0.25     ≤ 0.25
ss_fast_supply_hot    0.304    0.438    93.31   0.000    7e-11      (9.219) 0.00089   0.0072     0.0274
ff_slow_supply_cold   0.311    0.429    93.76   0.000    1e-11      7.168   0.00049   (0.0476)   0.0598
ff_slow_supply_hot    0.282    0.475    95.84   0.085    1.3e-10    7.210   0.00048   0.0147     0.0453
sf_fast_supply_cold   0.301    0.321    91.85   0.000    4e-11      (8.963) 0.00053   (0.0171)   0.0466
fs_slow_supply_hot    0.307    0.574    95.43   0.088    1.5e-9     7.408   0.00024   0.0052     0.0219
ss_passives_low       0.487    0.593    93.97   0.084    1e-11      7.162   0.00060   (0.0435)   0.0344
ff_passives_high      0.216    0.329    94.25   0.000    8e-11      (9.220) 0.00026   0.0166     0.0285
===================== ======== ======== ======= ======== ========== ======= ========= ========== ========

The offset residual is quantised by the staircase of the ``offset`` bench, one step of about 0.085 mV, and
reads either zero or one step. These runs used the bench's earlier single staircase of 101 steps. The bench
now finds it by a successive-approximation search at the same resolution, and was not run again at the
crossings. All of these runs came before the comparator's delay gate was clocked only while decisions are
enabled, which moved the strobe 0.09 to 0.15 ns later, and before the rows shared one write enable. The ``step``, ``zero_rows`` and ``droop`` figures come from those benches before they took the KLU
solver, and were not run again at the crossings. The half-count input of ``decision`` was 3.41 to 4.59 mV.

Notes
-----

The smallest step is 7.162 mV at ss_passives_low, where cap low shrinks the unit against the line's fixed
wire load. The same bench at ss_cold reads 7.533 mV (``signoff sim signoff/dulmac.toml step droop --corner
ss_cold --samples 0``), so the margin of the line step over its 7 mV limit is
smallest at this crossing, 0.16 mV, and not at a locked corner.

Droop is largest at the cold crossings, 0.0476 count at ff_slow_supply_cold and 0.0435 count at
ss_passives_low, against 0.0052 to 0.0166 count at the hot ones. At ff_slow_supply_cold, with all weights
1, LINE rose from 1.2330 to 1.2339 V and REF from 1.2295 to 1.2307 V between 44.75 and 138.5 ns, so the
difference moved 0.35 mV while switch leakage is small. The same bench at ss_cold reads 0.0411 count, so
the cold droop is not new at the crossings. It is near the 0.05 count that the half-count margin allows for
droop, although it is far inside the 0.25 count limit.

The largest DAC error is the 64 group's systematic -0.060 count at ff_slow_supply_cold. The half unit reads
0.481 count with cap low and 0.517 count with cap high.

Not run
-------

The whole-column benches (``pattern_set``, ``hard_counts``, ``random``, ``write_hold``), ``noise``, the
mismatch samples of every row that has them (``comparator_offset``, ``stored_offset``,
``storage_common_mode``, ``dac_weight_error``, ``dac_weight_sigma``) and ``storage`` at 320 MHz were not run
at any crossing.
