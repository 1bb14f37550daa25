comparator offset after storage, found by a successive-approximation input search
.option num_threads=1

.param period=6.25n
* line and reference load in DAC units
.param load_units=216
.param store_end={4*period}
* The stored difference is read one period after STORE falls, which is 0.1 ns after store_end, and decisions
* are enabled two cycles after it as in the column, so that the storage gates' injection and feedthrough count
* in the residual.
.param stored_time={store_end + 0.1n + period}
.param enable_start={store_end + 2*period}
.param first_strobe={enable_start + period/2}
.param stair_start={enable_start + 0.5n}
* one line step is about 90 uV, near 55 times smaller than the source step
.param stair_step=5.5m
* search steps: the first strobe clears the latch, the next one sees level 0, and each decision moves the
* level by 64, 32, 16, 8, 4, 2 and then 1 source step, down after a high decision and up after a low one
* At sf_cold the line at a strobe moves with the decision before it by up to about 60 uV, so the search,
* which meets the threshold from both sides, may end one step below where a rising staircase flips.
.param search_updates=7
.param first_update=64
.csparam vdd_level={vdd}
.csparam decisions={search_updates + 1}
.csparam period={period}
.csparam stored_time={stored_time}
.csparam first_strobe={first_strobe}
.csparam stair_start={stair_start}
.csparam stop_time={stair_start + (search_updates + 2) * period + 0.2n}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* storage for four cycles
vstore storesource 0 pulse(0 {vdd} -1n 100p 100p {store_end + 0.95n} 1)
rstore storesource store 500
vstoreb storebsource 0 pulse({vdd} 0 -1n 100p 100p {store_end + 0.95n} 1)
rstoreb storebsource storeb 500

* clock from the end of storage, decisions enabled two cycles later
vclock clocksource 0 pulse(0 {vdd} {store_end} 100p 100p {period/2 - 100p} {period})
rclock clocksource clock 500
venable enablesource 0 pwl(0 0 {enable_start} 0 {enable_start + 100p} {vdd})
renable enablesource enable 500

* device under test
xcomparator line ref outp outn clock enable cmp vdd vss comparator
xswitch store storeb line ref outn outp vdd vss line_switch
xbuffer cmp vss vss vdd vdd cmpbuffered sky130_fd_sc_hd__buf_2

* line load
* Eight capacitors of 27 units each make today's 216 units. A longer column sets load_units, and the
* capacitors grow in length.
xline1 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline2 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline3 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline4 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline5 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline6 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline7 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xline8 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}

* reference load, equal to the line
xref1 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref2 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref3 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref4 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref5 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref6 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref7 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}
xref8 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l={11*load_units/216}

* search level in source steps
* A 1 pF store integrates a current that flows only in a 100 ps window after each CLK rise from the third
* on, so each window moves the level by exactly one search step. The sign follows CMP, which the latch holds
* from the decision in the cycle before. The 1 Tohm leak gives the store a DC path and loses under 1e-7 of
* the level over the run.
vwindow window 0 pulse(0 1 {stair_start + 2 * period} 50p 50p 50p {period})
cstore level 0 1p
rstore_leak level 0 1T
bsearch 0 level i = 1p / 100p * v(window)
+ * {first_update} * 4 * pwr(2, -floor((time - {stair_start}) / {period} + 0.5))
+ * (floor((time - {stair_start}) / {period} + 0.5) <= {search_updates + 1})
+ * (-tanh(50 * (v(cmp) - {vdd/2})))

* level coupled onto the line
* the first strobe sees 200 steps below to clear the latch, each change ramps in 100 ps
vclear clear 0 pwl(0 0 {stair_start} 0 {stair_start + 100p} -200 {stair_start + period} -200
+ {stair_start + period + 100p} 0)
bstair stairsource 0 v = {vdd/2} + {stair_step} * (v(level) + v(clear))
rstair stairsource stair 500
* The coupling grows with the load, so that a line step stays near 90 uV and above the line's move with
* the decision before.
xcoupleline line stair sky130_fd_pr__cap_mim_m3_1 w=4 l={4*load_units/216}

* equal coupling on the reference, held still
vhold holdsource 0 {vdd/2}
rhold holdsource hold 500
xcoupleref ref hold sky130_fd_pr__cap_mim_m3_1 w=4 l={4*load_units/216}

.control
save line ref cmp
let threshold = vdd_level / 2
tran 20p $&stop_time
let difference = v(line) - v(ref)
let decision = v(cmp)
linearize difference decision
let step = time[1] - time[0]
let stored_index = floor(stored_time / step + 0.5)
let stored = difference[stored_index]

* lowest level read high and highest read low
* Each decision is read in the middle of the window that uses it, since a level near the threshold can keep
* the latch undecided for most of the cycle. Each level is read just before its strobe rises.
let lowest_high = 1
let highest_low = -1
let strobe_index = 1
while strobe_index le decisions
  let read_index = floor((stair_start + (strobe_index + 1) * period + 75p) / step + 0.5)
  let level_index = floor((first_strobe + strobe_index * period - 0.05n) / step + 0.5)
  let level = difference[level_index]
  if decision[read_index] gt threshold
    if level lt lowest_high
      let lowest_high = level
    end
  else
    if level gt highest_low
      let highest_low = level
    end
  end
  let strobe_index = strobe_index + 1
end

* the search must end with a high level just above a low one
if lowest_high eq 1
  echo "error: no high decision in the search"
else
  if highest_low eq -1
    echo "error: no low decision in the search"
  else
    if lowest_high le highest_low
      echo "error: a high decision below a low one"
    else
      let residual_mv = 1000 * (lowest_high - stored)
      let stored_mv = 1000 * stored
      let bracket_uv = 1e6 * (lowest_high - highest_low)
      echo "residual_mv = $&residual_mv"
      echo "stored_mv = $&stored_mv"
      echo "bracket_uv = $&bracket_uv"
    end
  end
end
.endc
.end
