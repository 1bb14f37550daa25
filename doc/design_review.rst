Design review
=============

The plan of the column was reviewed against the specification and its limits before any circuit was drawn.
Each fault below was shown by a worked case. The table gives the case, its severity, the fix now in the
design and the run that covers it. A run marked as not built is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A two-transistor AND gate leaves the bottom plate of a driven zero-weight row floating. When the
       line falls by 63.5 counts the plate follows it below VSS and the idle NMOS conducts, so pattern 6
       reads about 5 at tt instead of 0.
     - fatal
     - A third transistor, an NMOS from the bottom plate to VSS gated by QB, drives the plate in all four
       states. This departs from the two-transistor gate of the specification.
     - ``pattern_set`` prints the lowest bottom plate of zero-weight rows in the searches of patterns 1, 2
       and 6 (row ``zero_weight_bottom``);
       ``zero_rows`` prints the line shift from 63 driven zero-weight rows (row ``zero_weight_shift``).
   * - R2
     - Default XSPICE bridges read a slow CLK edge as 0, x, 1 and clock the sequencer twice, and their
       1 ns delays eat the decision half cycle.
     - serious
     - Bridges with ``in_low`` equal to ``in_high`` at VDD/2, every delay set, ``out_high`` at the corner's
       VDD, clock-to-Q from ``logic_clock_to_q_ns``, and the strobe made from CLK by a kit NOR2.
     - ``random`` counts one STORE pulse a conversion over its four conversions (row ``store_pulses``); ``decision`` prints CLK fall to
       strobe and strobe to CMP at ss_cold (rows ``strobe_delay`` and ``decision_time``).
   * - R3
     - A write of 32 rows between the bit 5 and bit 4 decisions changes the count half-way, so the code is
       neither the old count nor the new one.
     - serious
     - Word lines and bit-line drivers are gated by the write window WIN, which is only granted in storage.
     - ``write_hold`` (row ``write_during_conversion``).
   * - R4
     - With REF much smaller than the line, the common and differential modes of the storage loop mix, and
       the stored difference settles with an 18 ns time constant, so four cycles leave 3 % of a starting error.
     - minor
     - REF's capacitor about equals the line's total capacitance. It holds about 6 % more, since its units
       were matched to the line's parasitic with the preamplifier gate in it and the gate loads REF as well.
       The common mode itself still settles passively (the mirrored tail gives it no feedback), but it no
       longer reaches the stored difference.
     - ``storage`` prints the stored difference after 4 and 16 cycles at 160 and 320 MHz (row
       ``storage_common_mode``).
   * - R5
     - Leakage of floating bottom plates at ff_hot with cap low was five times its allocation.
     - serious
     - Removed by R1, since no plate floats.
     - ``droop`` at ff_hot with patterns 5 and 6.
   * - R6
     - A tail current set for 60 µA at ss_cold carries 81 to 96 µA at tt, and the energy reaches 27 pJ.
     - serious
     - The tail is set at tt against the energy limit, and the trial path at ss is checked with the slower
       current. The first cut's 60 µA was too slow at ss_cold, and the tail is now about 75 µA.
     - ``random`` (row ``energy``) at tt; ``pattern_set`` at ss_cold.
   * - R7
     - At ss_cold the strobe gate and the CMP path leave the latches 1.4 ns instead of 2.5 ns.
     - serious
     - The latch and SR latch must decide a half-count input within 1.2 ns at ss_cold.
     - ``decision`` (row ``decision_time``).
   * - R8
     - A DAC group one unit short corrupts 32 of the 65 codes, yet counts 0, 1, 32, 63 and 64 come out exact.
     - minor
     - Each pattern run first converts a count of 27, which uses every group.
     - ``pattern_set``; ``dac_weights`` with the planted fault ``fault_dac_group`` (one unit left out of the
       16 group), which fails ``dac_weight_error``.
   * - R9
     - CODE loaded on the edge that registers bit 0 takes the trial value, so 0 reads 1 and 64 reads 65.
     - minor
     - CODE is loaded one edge later.
     - ``pattern_set`` and ``random``, and the self-checking sequencer bench over all 65 counts (row
       ``sequencer_bench``), which fails on the planted fault ``fault_logic``.
   * - S1
     - The routed sequencer adds a clock tree and output buffers, so at ss the DAC changes 1.8 ns after CLK
       and the trial is not settled when the latch fires. The flow would still report positive slack, and
       the cosimulation accepts a CMP edge just before CLK.
     - serious
     - The CMP bridge carries the register's setup time (``cmp_setup_ns``). A clock-to-output limit for the
       routed block and a CMP arrival time become I/O constraints of the flow.
     - Setup in every column bench, with ``cmp_setup_ns`` from the routed CMP path. The ``flow`` bench applies
       both constraints; the controls miss the output limit at both corners and stand in
       ``signoff/pending``.
   * - S2
     - WE raised during a conversion drives a bit line low while the line floats, and 4.6 fF of coupling is
       half a count.
     - serious
     - Both bit-line drivers are NAND2 gates of D and the write enable, WE and WIN gated once for the
       column, so they stay high outside the window.
     - ``pattern_set`` raises WE in phase 7 of the count of 27's conversion and toggles D under it.
   * - S3
     - A write begun as WIN falls is cut short or lost without any sign, and a write one cycle earlier has
       two readings.
     - serious
     - WIN is a registered grant, raised only after WE is sampled high in the first storage cycle and held
       until WE is low, after which four full storage cycles run.
     - ``write_hold``; ``pattern_set`` and ``random`` write through the grant.
   * - R10
     - The kit's sign-off library gives the MIM unit a mismatch of 0.22 %, its older model file 1.4 %. With
       the older figure the model's yield at ss_cold falls to about 96 %, under the 99 % limit.
     - serious
     - The 2 µm unit stays. Every simulation uses the sign-off library, and the model reports the yield
       under both figures.
     - ``dac_weights`` at ss_cold with 20 samples (rows ``dac_weight_error`` and ``dac_weight_sigma``; the
       sigma of the 64 group's error must lie within half and twice the 0.050 count that 0.209 % a unit
       gives). The ``model`` bench takes the unit's sigma from the capacitors of two DACs drawn with a
       fixed seed, judges ``model_yield`` at ss_cold and reports ``yield_older_mim_pct`` with the sigma
       scaled by the older file's coefficient.
   * - R11
     - Offset, noise, droop, row coupling and the cell-to-DAC gain error were each allowed a large share of
       the same half count.
     - serious
     - One margin table shares the half count; the row coupling is budgeted at Cu/1024 a row.
     - ``zero_rows`` (row ``zero_weight_shift``); ``noise`` prints the comparator's input noise estimate
       (row ``comparator_noise``, reported); ``parasitics`` in ``signoff/array.toml`` reads the line's
       coupling to each row's IN, INB and WL from the extraction (row ``row_coupling``, 3.3 aF against
       9 aF). The ``model`` bench prints each term of the margin in counts at ss_cold.
   * - R12
     - CI outgrew 30 minutes and 200 CPU-minutes before the array was even extracted.
     - serious
     - The column decks use KLU with bypass and a maximum step set by the clock-to-output. The comparator's
       delay gate is clocked only while decisions are enabled, the rows share one write enable, the pattern
       runs write in four cycles, the offset is found by one successive-approximation search, and the random
       run converts four counts.
     - The CI time and each bench's CPU time, measured and given in the README.
   * - R13
     - Capacitance-only extraction drops the bit-line resistance behind the 64-row write at fs_hot.
     - serious
     - Bit lines drawn for at most 60 Ω end to end: 0.6 µm of metal 2, 47 Ω.
     - ``zero_rows`` writes all ones, then all zeros, into the 64 rows at once with the array extracted. At
       fs_hot the 63 driven zero-weight rows then moved the line by 0.0084 count, where a row left at one
       would move it by a count (row ``zero_weight_shift``, last CI run). The pattern runs with the array
       extracted gave no wrong code at any corner. The extraction leaves out the bit lines' 47 Ω, against
       the 129 Ω of the schematic estimate, whose write passed at fs_hot.
   * - R14
     - Inner-node probes of the pattern deck break on a flat extracted netlist.
     - minor
     - The probed bottom plates are labelled in the array's top cell, as ``xcell1_bot``, ``xcell32_bot``,
       ``xcell62_bot`` and ``xcell63_bot``, the names of the extracted netlist, and the benches probe those
       names. The planted layout fault targets ``lvs``.
     - ``fault_layout`` is caught by ``lvs`` in ``signoff/array.toml``. ``zero_weight_bottom`` read -10.3 to
       -5.2 mV with the array extracted, over all five corners and patterns 1, 2 and 6 (last CI run).
   * - R15
     - RST_N released within a flip-flop's recovery time of a CLK edge leaves registers out of step.
     - minor
     - A two-flop reset synchroniser.
     - Icarus has no recovery time, so no logic simulation can see the synchroniser. The ``flow`` bench
       counts the register pins that RST_N reaches in the routed netlist, which must be the synchroniser's
       two flops (row ``reset_synchroniser``). The planted fault ``fault_synchroniser`` removes the
       synchroniser and fails that row.
   * - R16
     - At ss_cold a trial that returns the 16 group while lowering the 8 group with half a count left does
       not settle before the strobe, so 8 reads 7 and 40 reads 39; at 176 MHz the trial path has no margin.
     - fatal
     - The 16 group's plate PMOS is scaled with the group (5 µm), the preamplifier outputs are equalised
       while CLK is high in the decision cycles, and the strobe follows the CLK fall through a kit delay
       gate.
     - ``hard_counts`` at ss_cold and sf_cold (row ``hard_codes``) and at 176 MHz at ss_cold (row
       ``hard_codes_margin``); every count from 0 to 64 at ss_cold and sf_cold by ``make every-count``,
       recorded in ``doc/sweeps.rst``.
   * - R17
     - All of REF sits on VSS, while near balance the line's plates at VDD hold 61 % of the line. An analog
       supply step between storage and a decision moves LINE by about 0.6 times the step and REF not at all.
       At ss_cold a 30 mV step just before the trial that leaves half a count turns 47, 32, 23 and 40 into
       49, 30, 25 and 38.
     - serious
     - 140 of REF's 214 units sit on VDD, the line's share of VDD-tied capacitance at balance taken of REF,
       which holds about 6 % more than the line (``doc/design_failures.rst``).
     - ``supply_step`` at ss_cold converts those four counts with 30 mV steps up and down (row
       ``supply_step_codes``). ``supply_sensitivity`` prints the shift of LINE - REF per mV of supply step
       half a count from balance at every corner (row ``supply_sensitivity``, at most 0.005 count per mV).
   * - R18
     - The locked ss_cold pairs slow transistors with cap high, where the unit is largest against the line's
       fixed parasitic. With cap low the step was 7.16 mV on the schematics and no row ran there.
     - serious
     - A corner of the project's own in ``signoff/dulmac.toml``, ``ss_cold_cap_low`` (ss, 1.62 V, -40 °C,
       res high, cap low). Every row without a corners key runs there too, the pattern set among them.
     - ``step`` at ss_cold_cap_low (row ``line_step_cap_low``, at least 7 mV), ``exact_codes`` and the
       other rows without a corners key, and ``make every-count``, recorded in ``doc/sweeps.rst``.
   * - R19
     - ``cmp_setup_ns`` was 0.15 ns, under the kit register's own setup, and left out the CMP buffer and the
       sequencer's gates ahead of the register.
     - minor
     - ``cmp_setup_ns`` is 0.8 times the corner's clock-to-Q, 0.56 ns at ss_cold, from the routed
       sequencer's CMP path in the ``flow`` bench (0.42 to 0.50 ns at the slow corner).
     - ``hard_counts`` at ss_cold and sf_cold (row ``hard_codes``) and at 176 MHz (row
       ``hard_codes_margin``) with that setup.
   * - R20
     - The conversion energy integrated VDD alone, while the buffers that drive EN into the 64 row drivers,
       the DAC plate inverters, HALF and the storage gates sat on VDDD.
     - minor
     - Those buffers, the strobe enable and the CMP buffer are on VDD. Only the write enable gate, the data
       buffer and the write driver stay on VDDD.
     - ``random`` at tt (row ``energy``).
   * - R21
     - ``offset`` read the stored difference 0.1 ns before the storage gates opened, so their injection and
       feedthrough mismatch lay outside the residual. ``zero_weight_bottom`` judged the lowest plate alone,
       so a plate that rises was never judged.
     - minor
     - ``offset`` reads the stored difference one period after STORE falls and enables decisions two cycles
       after it, as the sequencer does. ``pattern_set`` prints the highest bottom plate too.
     - ``offset`` (row ``comparator_offset``) and ``pattern_set`` for patterns 1, 2 and 6 (rows
       ``zero_weight_bottom`` and ``zero_weight_top``).
   * - R22
     - Every register reset asynchronously, so the routed controls took 1.64 ns from CLK at the slow corner
       and 0.57 ns at the fast, against a flow limit of 1.85 times the clock-to-Q (1.295 and 0.407 ns) that
       was only the benches' own figure. No whole-column run had applied the routed delay.
     - serious
     - Behind the two-flop synchroniser, DAC, EN, HALF and STROBE_EN come straight from plain registers that
       reset synchronously. The reset enters their settled value, and the select clears asynchronously, so
       CMP still passes one multiplexer. The flow is held to the budget that every whole-column bench
       applies, ``sequencer_output_ns``.
     - ``flow`` (rows ``flow_violations``, ``flow_slow_setup_slack`` and ``flow_fast_setup_slack``); every
       whole-column row runs with the budget applied, and ``make every-count`` read every count right with
       it at ss_cold, sf_cold and ss_cold_cap_low (``doc/sweeps.rst``).
   * - R23
     - Icarus has no recovery time and the SDC replaces the recovery check, so the sequencer bench reads 0
       failures with or without the reset synchroniser.
     - minor
     - A flow figure counts the register pins that RST_N reaches in the routed netlist.
     - ``flow`` (row ``reset_synchroniser``, exactly 2 pins); the planted fault ``fault_synchroniser``
       removes the synchroniser and fails it.
   * - R24
     - The model drew kT/C afresh at every decision, passed with a mismatch switch that did not work, counted
       the coupling of rows whose weight is 1 twice, and judged the agreement on LINE - REF, in which the
       line's capacitance enters only as a ratio.
     - minor
     - kT/C of LINE and REF is drawn once a conversion from their capacitances at the corner. The model bench
       fails on identical units or offsets. The coupling counts driven rows of weight 0 only. The line moves
       by VDD times the cells' capacitance over the integral of C_total(v), and the agreement is judged on
       LINE against its stored level, with LINE - REF printed beside it. The droop of each count takes the
       full and the empty runs in the share of its rows.
     - ``model`` at ss_cold (row ``model_yield``) and ``agreement`` at tt (row ``model_agreement``); a pytest
       case in which a doubled line capacitance fails the agreement.
   * - R25
     - A synchronous reset leaves the outputs undefined until a CLK rise, so a host could read a WIN of 1
       that no grant produced while RST_N is low and CLK is stopped.
     - serious
     - Only the trial path's registers reset synchronously. STORE, WIN, CODE and VALID reset asynchronously
       from the synchroniser's output, and STORE and WIN have their own output limit,
       ``storage_output_ns``, which the benches apply to them. RST_N must be low across at least one CLK
       rise.
     - ``sequencer_reset`` and ``sequencer_bench`` check STORE, WIN, CODE and VALID as RST_N falls and every
       output at the first CLK rise with RST_N low (rows ``sequencer_reset`` and ``sequencer_bench``).
   * - R26
     - Two levels of clkbuf_16 and a plain register take more than 1.85 times the clock-to-Q at the fast
       corner, and a budget raised at one corner alone would have no run behind it at the other.
     - minor
     - One factor at every corner, 2.25 times the clock-to-Q, from the larger routed ratio with the derate
       (2.20 at the fast corner, 2.02 at the slow). The trial path is slowest at ss_cold, where the hard
       counts at 176 MHz cover the other corners.
     - ``hard_counts`` at ss_cold at 176 MHz (row ``hard_codes_margin``) and the ``flow`` setup rows, with
       the factor applied.
   * - R27
     - The met4 over a cell's unit, which couples 0.34 fF from LINE to the unit's own plate, was the
       array's one LINE strip and not part of the shared unit, so each drawn DAC unit would carry whatever
       strip the DAC's script drew. A strip 0.05 µm wider moves the 64 group 0.19 count against the cells,
       which ``dac_ratio`` cannot see.
     - serious
     - ``unit()`` in ``layout/array.py`` draws the strip over its own row, and both scripts draw every unit
       with it. LINE and REF leave the DAC's columns outside the plates. REF is recounted against the
       extracted line to 208 units, 136 of them on VDD.
     - ``dac_weight_error`` and ``supply_sensitivity`` with the DAC extracted, and the ``strap`` rows of
       ``signoff/dac.toml``, which print LINE to each group's plate per unit.
   * - R28
     - The line's capacitance changes by about 1 % over 64 counts, so a perfect DAC whose groups are each
       stepped alone from the stored level reads the 64 group at 63.68 counts and fails a 0.1 count bound
       against its own mean unit.
     - serious
     - ``dac_ratio`` runs the deck of ``dac_weights``, whose floating steps are all within a few counts of
       the stored level, and refers each group to the DAC's mean unit from the same fit.
     - ``dac_ratio`` on the extracted DAC at ss_cold (row ``dac_ratio``).
   * - S4
     - The strobe-path gates are simulated from the kit's netlists, without junction areas or wiring. With
       their extracted parasitics the strobe comes later.
     - minor
     - None yet. The documents qualify ``strobe_delay`` and ``fast_codes``.
     - Not built.
