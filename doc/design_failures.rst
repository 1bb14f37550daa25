Design failures
===============

Each entry gives what failed in a simulation of the first cut, its cause and the fix now in the design.

SR latch load on the StrongARM outputs
--------------------------------------

The NAND SR latch sat directly on the StrongARM outputs. Its input capacitance depends on the state it
holds, so the latch saw unequal loads and the residual offset at tt without mismatch read 1.6 mV, changing
with the previous decision. Two equal inverters now buffer each StrongARM output, and the same run reads
0.085 mV, one step of the offset staircase.

Slow regeneration and a CMP glitch
----------------------------------

With the cross-coupled NMOS of the StrongARM at 0.5 µm length, both outputs dipped to about 0.7 V for
300 ps on a small input, both buffer chains fired, and CMP pulsed high before settling low. The offset bench
read -0.6 mV from it. The latch devices are now 0.3 µm long, the first buffer inverter has a low threshold,
and the offset bench reads each decision just before the strobe falls.

Preamplifier gain short of 10
-----------------------------

An input pair of 20 µm by 0.25 µm reached a gm/Id of 21, but its output resistance of about 100 kΩ held the
gain to 7.8. The pair is now 40 µm by 0.5 µm with a 0.5 V load drop, which gives 9.4 at tt.

Common mode of the storage loop
-------------------------------

The mirrored tail gives the storage loop no common-mode feedback (loop gain about 0.04), so LINE plus REF
settles passively with the load resistance and the line capacitance. After four cycles, 52 mV of a 100 mV
common offset remains at 160 MHz. Because REF's capacitance equals the line's, the difference still settles
with the differential loop, and the stored error stays under 0.07 mV. The ``storage`` bench measures the
difference, which is what the conversion uses.

Redirection in ngspice control lines
------------------------------------

In a ``.control`` section, ``let x = a > b`` writes a file named ``b`` and leaves ``x`` equal to ``a``. The
comparisons in the decks use ``gt`` and ``lt``.

Time reversal in the Icarus shim
--------------------------------

d_cosim cannot abandon a time step. When Icarus changed an output more than the model's ``delay`` before
the end of the analog step in progress, d_cosim truncated that step to the output's time, ngspice then
retried at times behind Icarus's own, and the shim printed "time reversal in Icarus Shim VPI". This voided
the 1 µs random run at tt, with a 10 ps delay and also with 0.2 ns input bridges. The d_cosim delay must
therefore exceed the deck's maximum step, so that an output always falls within the step that made it. It
now carries all of the clock-to-output but 80 ps, and the column decks' maximum step is 50 ps under it
(1.17 ns at ss_cold, 0.28 ns at ff_hot), which also shortens the runs. A ``d_buffer`` carries the rest, so
CLK to each control is unchanged.

Clock-to-output of the bridges
------------------------------

``dac_bridge`` has no delay parameter. With its ramp time set to the register's clock-to-Q, the controls
crossed half supply after half of it, which hid 0.35 ns of the trial path at ss. A ``d_buffer`` now carries
the delay and the bridge ramps in 100 ps.

High bit line collapsing during a write
---------------------------------------

At ff_hot and fs_hot, every selected cell that still held the old value drew read current from the high
bit line while 64 rows were written at once. The 2 µm PMOS of the NAND3 data gate let that line fall to
ground, no cell flipped, and ``zero_rows`` at ff_hot read 63 counts. The data gate PMOS is now 32 µm wide.
At fs_hot the far end still dips to 0.61 V, and the write completes.

Bottom plate below VSS at the row edge
--------------------------------------

With the QB-gated NMOS of the AND gate at 0.42 µm, the line's fall when the 64 group and the rows switch
pulled a zero-weight bottom plate to -14 mV at tt in ``zero_rows`` and to -19.6 mV in a pattern run at tt,
against the 20 mV of the review. The device is now 0.84 µm wide, and ``zero_rows`` reads -7.5 mV at tt.

Initial conditions on a bit cell
--------------------------------

An ``.ic`` on Q and QB did not hold the cell's state at sf_cold, and the run started from the other state.
Every bench writes its weights through the bit lines instead.

Storage gate leakage under kickback
-----------------------------------

With the line 63 counts below REF at ff_hot, the preamplifier drives OUTN to VDD and the latch kickback lifts
it above VDD on every strobe. The storage gate's 0.15 µm PMOS then leaked about 0.7 µA into the line, and
``droop`` read 4.8 counts over 94 ns. Without strobes, or without the gate, the same bench drifted by about
20 nA. The PMOS is now 0.35 µm long, and 6 µm wide to keep its on resistance at ss_cold, and ``droop`` reads
0.07 count (with a 2 µm device of the same length).

Preamplifier recovery at ss_cold
--------------------------------

With a 60 µA tail and 16.7 kΩ loads, the preamplifier output time constant was 0.51 ns at ss_cold against
0.27 ns in the trial budget. After the bit 6 trial of the count of 27 it had not recovered when the bit 5
strobe came, and the code read 33. The tail is now about 75 µA with 13.3 kΩ loads, the same 0.5 V drop, and
the same run reads 27.

DAC trial not settled at ss_cold
--------------------------------

In the hard-count run at ss_cold and 160 MHz the count of 40 read 39 and the count of 8 read 7. Their
fourth trial returns the 16 group high while it lowers the 8 group, from 7.5 counts below to half a count
above. A copy of the deck that converts 40 and then 8, with the plates, the line and the preamplifier
outputs saved, showed the cause. The 16 group's plate rose through a 2.5 µm PMOS with a time constant of
about 0.45 ns and was still at 1.33 V 1 ns after the controls changed. The line reached its final +5.4 mV only 0.2 ns before the strobe,
and the preamplifier output, on its way back from -550 mV, was still -26 mV when the latch fired. The PMOS
is now 5 µm, scaled with the group as the 64 and 32 groups' are, and both counts are exact.

The same hard counts at 176 MHz then showed the second part of the cause. After a trial of 31.5 counts
below (the count of 32) the preamplifier output sat at -1.07 V, pushed beyond its rails by the latch
kickback, and took 1.9 ns to recover, so at the strobe it read -0.5 mV for an input of half a count
above. The preamplifier outputs are now shorted by a PMOS while CLK is high in the decision cycles, and the
strobe follows the CLK fall through a kit delay gate. Each trial therefore starts from equal outputs. With
the first delay gate (0.49 ns at ss_cold) the smallest preamplifier output at a strobe over the hard counts
at ss_cold and 176 MHz was 23.2 mV for half a count, and it no longer depended on the previous trial. The
gate was then changed for the fast corners' offset (below), which moves the strobe 0.1 ns later at
ss_cold.

First storage shortened by a write
----------------------------------

A write granted during the storage after reset cleared the first-storage state, so the first conversion
came four cycles after the write and not sixteen cycles after reset. The line starts far from its stored
level (in simulation it jumps by about 0.8 V when the DAC plates rise at reset), and at ss_cold the
storage loop had left 2.5 mV (160 MHz) and 5.4 mV (176 MHz) of unsettled difference when STORE fell, 0.7
count at 176 MHz. The sequencer now keeps the first storage for sixteen cycles after reset, and a write
within it holds the count so that four full storage cycles still follow the grant.

Residual offset at the fast corners after the equaliser
-------------------------------------------------------

With the equaliser, the latch sees the preamplifier output only as far as it has built up between the CLK
fall and the strobe. The first delay gate, a dlygate4sd1, held the strobe 0.49 ns after the CLK fall at
ss_cold but only about 0.2 ns at ff_hot, so there the latch offset was divided by a gain near 4 and the
``offset`` bench read a residual sigma of 1.01 mV over 6 samples, against the 1 mV limit. The gate is now a
dlygate4sd3, whose delay hardly moves over the corners (0.28 ns at ss_cold and at ff_hot in a probe of
the kit cell). The strobe follows the CLK fall by 0.58 ns at ss_cold and 0.40 ns at ff_hot, and the residual
sigma over 30 samples reads 0.60 mV at ss_cold, 0.58 mV at sf_cold, 0.74 mV at tt, 0.85 mV at fs_hot and
0.93 mV at ff_hot. Before the equaliser the same bench read 0.49 to 0.67 mV, so the fast corners keep less
margin than before. Releasing the equaliser on a delayed clock once the DAC has settled, in place of at the
CLK fall, would give the preamplifier its full gain there. It is not built yet.

Offset search read an undecided latch
-------------------------------------

The first successive-approximation form of the ``offset`` bench read each decision 0.2 ns before its
strobe fell, but moved the search level by the CMP it saw 0.5 ns after the next CLK rise. A level within
about 0.2 mV of the threshold kept the latch undecided for 2.2 ns at ss_cold, so CMP rose after the read
and before the move. The bench then counted a low decision while the search stepped down, and three of
150 runs in a clean-clone CI run ended with no high decision (ss_cold sample 12, sf_cold samples 6 and 29).
The bench now reads each decision in the middle of the window that moves the level, and all 150 runs gave
a value in the next CI run.

Drawn cells heavier than the DAC units
--------------------------------------

Extraction of the drawn array finds 0.34 fF from the metal 4 LINE strap to each unit's own bottom plate,
beside the MIM itself. A drawn cell therefore moves 3.7 % more charge than a schematic DAC unit, which
would make the 64 group read about 2 counts light against 64 drawn cells. The DAC now carries the same
0.34 fF from LINE to each group's plate for each unit it holds, and 0.17 fF on the half unit. With the
strap on the DAC and not on the cells, the ``dac_weights`` bench read the 64 group 1.85 to 2.02 counts
heavy over 20 samples at ss_cold (``signoff sim`` with ``--schematic``). With the extracted array the
largest group error was 0.118 count over 20 samples at ss_cold, in the last CI run. The reference
capacitor went from 216 to 214 units, since the extracted array puts 15 fF less on the line than the
estimated wire loads did.

First write lost to the reset synchroniser
------------------------------------------

The two-flop reset synchroniser holds the sequencer in reset for two more edges after RST_N rises, so the
write grant of the first storage came at the third edge instead of the first. The benches still selected
the first weight set 4.25 periods after t0, when the grant had lasted under 0.1 ns, so the rows were never
cleared and kept their power-up state. Pattern 3 at ss_cold read 64 for its count of 27 (``signoff sim`` of
``patterns``), while the same run at tt happened to read 27. The first write now selects its rows at 6.25
periods, D rises at 6.75 and WE falls at 9.25, two periods later than before, which restores the clearing
window. The same run at ss_cold reads 27 and 32, and ``write_hold`` at tt reads no wrong code.

One line capacitance in the model
---------------------------------

The first model took the line's total capacitance as one number, from the line step. The ``agreement``
deck at tt then read LINE minus REF 0.9 count away from it for the patterns that leave the line 63.5 counts
below its stored level, and 0.15 count for pattern 3. Two effects of the preamplifier pair cause it. The
line's capacitance is 2009 fF at the stored level and falls to 1942 fF at 600 mV below it, as the pair
steers fully and its gate capacitance drops, so the line moves 8.75 mV a count over a large swing and
8.58 mV near balance. REF follows the line through the pair's common source by 3.9 % near balance, and by
about 4 mV in all over a large swing. The model now takes the line's capacitance and REF's follow at each
line level from the ``line_capacitance`` bench, an operating point and an AC probe every 25 mV, and finds
the line's move from the charge by integrating the capacitance. The largest difference over the pattern
set at tt is 0.024 count.

CMP through the sequencer's next-state logic
--------------------------------------------

In the first routed sequencer, CMP reached each DAC register through the phase decode and four gates,
1.27 ns at the slow corner, so the flow needed CMP 1.29 ns before the CLK edge against the 0.15 ns that the
column benches allowed. The bit that CMP decides at an edge is now registered a cycle early, which holds
because the phase moves by one in every decision cycle, and CMP reaches the register through one
multiplexer. The flow then needs 0.42 to 0.50 ns at the slow corner and 0.05 ns at the fast.

``cmp_setup_ns`` first took the slow corner's 0.55 ns at every corner. In the CI run at that commit, all
seven pattern runs at 320 MHz and tt read one count off (27 read 28, 64 read 63), because CMP reaches the
sequencer 0.44 to 0.58 ns before the CLK rise at that clock. ``cmp_setup_ns`` now scales with the corner's
register clock-to-Q, as ``sequencer_output_ns`` does, at 0.8 times it: 0.56 ns at the slow corner and
0.26 ns at tt.

Controls later than the clock-to-output limit
---------------------------------------------

The routed sequencer's controls came 1.64 ns after CLK at the slow corner and 0.57 ns at the fast, against
1.295 and 0.407 ns, 1.85 times the register's clock-to-Q. The two-level clock tree took 0.57 ns, a reset
register 0.87 ns and the inverter of a register that resets to 1 another 0.20 ns. Excluding the set
registers, removing the output buffers, sink clustering, and registers without reset behind one output gate
were each run through the flow, and a kit timing run of one clock buffer and reset registers alone gave
1.40 ns and 0.42 ns, so the limit could not be met with asynchronously reset registers.

Behind the two-flop synchroniser the reset is already synchronous to CLK, so the trial path's registers (DAC,
EN, HALF and STROBE_EN) are now plain registers with nothing after Q. Their reset enters the settled value on
D, and the select clears asynchronously from the synchroniser, so CMP still passes one multiplexer. The
first try also folded the reset into the select, which put an and3 ahead of the multiplexer and left the CMP
path 0.049 ns of slack at the slow corner; with the select cleared asynchronously it has 0.297 ns. With the
budget raised to 2.25 times the clock-to-Q, the stock flow's repair, which sees the slow corner's limit
alone, still missed the fast corner by 0.016 ns, and a setup slack margin of 0.1 ns in the flow closes it.
The routed trial path then takes 1.414 ns at the slow corner and 0.484 ns at the fast (``flow`` bench).

Reference on VSS under a supply step
------------------------------------

All 214 units of REF sat on VSS. After storage, once the trials have left a small residue, the line's
plates at VDD carry about 127 units and their strap, 61 % of the line, so an analog supply step between
storage and a decision moved LINE by about 0.6 times the step while REF stood still (design review R17). The
``supply_step`` run at ss_cold converts 47, 32, 23 and 40 back to back, with a 30 mV step of the analog
supply up and then down just before each count's half-count trial. It read 49, 30, 25 and 38, four wrong
codes. ``supply_sensitivity`` at ss_cold read 0.079 count per mV, a shift of 17.9 mV of LINE - REF for the
30 mV step against 7.57 mV a count.

140 of REF's units now sit on VDD and 74 on VSS. REF holds about 6 % more than the line, because the
preamplifier input loads both, so the line's share of 61 % is 140 of REF's units and not the 127 units
plus strap that the line itself carries. The same ``supply_step`` run reads 47, 32, 23 and 40, and
``supply_sensitivity`` reads 0.00068 count per mV at ss_cold and 0.00037 to 0.00068 count per mV over the
five corners. Both are ``signoff sim`` runs with the array extracted. With the fix, the hard counts at
ss_cold and 176 MHz read no wrong code, ``droop`` at ff_hot reads 0.027 count, and the storage loop's phase
margin at ss_cold reads 94°.

Plate wiring of the first drawn DAC
-----------------------------------

The first drawing placed units of the 64, 32, 16 and 8 groups in every one of the eight LINE columns, so
each column carried five plate tracks. The fringe of LINE's strips reached the tracks of the other groups
beside them, and LINE to its own plate read from 0.346 fF a unit on the 64 group to 0.395 fF on the 8 group,
against 0.341 fF on a drawn cell. Met2 on VSS over the tracks brought every group within 0.0015 fF of the
cell, but the plate nets then carried 846 fF of wiring against 1,485 fF of MIM, 33 fF on the 1 group's
plate against its 12 fF unit. In ``signoff run signoff/dac.toml`` the 4 group's plate rose with a time
constant of about 0.4 ns at ss_cold, and ``dac_ratio`` failed its settling check, with the line still
moving 0.019 count a nanosecond 3.7 ns after the step. By the plates' share of the energy at tt, the same
wiring would also have added about 2.7 pJ against the 2 pJ left under 25 pJ, an estimate that was not
simulated.

Each LINE column now holds one group, the 64 group in four columns and the 32 group in two, placed in
point symmetry about the centre, and the two middle columns hold the 16 group and the small groups. A
column's tracks then belong to its own group, no shield is needed, and each bus spans only its own tracks
and its inverter. The plate wiring is 275 fF in all. LINE to each group's plate reads 0.344 to 0.369 fF a
unit, ``dac_ratio`` reads 0.024 count at ss_cold, and the random run at tt reads 23.9 pJ (``signoff sim``
with the array and the DAC extracted).

A LINE strip over the top dummy row
-----------------------------------

A dummy's tie runs in met4 from the via3 on its arm to its centre contact, so a LINE or REF spine run
straight up over the top dummy row would short to it. Each spine jogs in met4 above the last live row into
the gap on its right, where no plate track runs, and rises beside the tie.

Residual offset with the 128-row load
-------------------------------------

The row ``comparator_offset_long`` holds the residual σ within 0.3 mV with LINE and REF loaded by 412 units.
The landed comparator reads 0.54 mV at ss_cold and 0.82 mV at ff_hot (``signoff sim`` of ``offset`` with
``load_units=412``, 30 samples, schematic). Runs with mismatch on one group of devices alone put most of it
in the latch's input pair, whose offset the preamplifier divides by its gain at the strobe. At ff_hot that
gain is about 6, since the strobe comes 0.46 ns after the CLK fall and the outputs have built up to about
0.6 of their settled 8.8. The attempts, each a ``signoff sim`` of ``offset`` at the 412-unit load with 30
samples:

1. Loads of 70 squares in place of 40, latch inputs of 8 by 0.5 µm and an nmos beside the equaliser's
   pmos read 0.42 mV at ff_hot and 0.33 mV at tt. The outputs then sit near 0.9 V at ss_cold, and the pmos
   alone had left each decision on them, so that the first decision of the search was always low. The
   longer loads also slowed the common mode of storage, which settles through them onto the line:
   ``storage_common_mode`` read 0.91 mV on average at 70 squares, 0.51 mV at 65, 0.15 mV at 60 and 0.055 mV
   at 55 (10 samples at tt).
2. A release timer that ends the equaliser's window early at the fast corners, where the line settles long
   before the CLK fall, with loads of 55 squares, latch inputs of 12 by 0.5 µm and cross-coupled devices of
   3 µm, read 0.25 to 0.27 mV at all six corners and both loads. Two rows failed with it. The ``random`` run
   at tt read 25.17 pJ against 25 pJ, 0.9 pJ of it the larger latch's internal nodes. The ``hard_counts``
   run at ss_cold read every hard count 1 to 3 counts high, at 176 MHz and at 160 MHz alike, and at 48
   squares two of them. With the loads back at 40 squares the same run read every count right, so the
   fault follows the loads and not the timer or the latch. Its cause was not found.
3. With the loads at 40 squares, the timer, and latch inputs of 8 by 0.5 µm as two fingers on a shared
   drain, the residual read 0.40 to 0.47 mV with cross-coupled devices of 3 µm, at 25.12 pJ, and 0.45 to
   0.54 mV with those of 2 µm, at 24.96 pJ, where the hard counts at ss_cold and 176 MHz were exact.

The landed comparator is the first design, since the third attempt left 0.04 pJ of the energy limit and
had not been run through the whole column. The row stands in ``signoff/pending`` with 0.82 mV.
