comparator offset after storage, found with a coarse and then a fine input staircase
.option num_threads=1

.param period=6.25n
.param store_end={4*period}
.param first_strobe={store_end + period/2}
.param stair_start={store_end + 0.5n}
* one line step is about 90 uV, near 55 times smaller than the source step
.param stair_step=5.5m
* source steps: the strobe after the clearing one sees stair_first, each later one stair_spacing more
* The fine pass sets both by alterparam, and a run keeps its mismatch across alterparam and reset.
.param stair_first=-49
.param stair_spacing=10
.param stair_count=12
.csparam vdd_level={vdd}
.csparam stair_count={stair_count}
.csparam coarse_first={stair_first}
.csparam coarse_spacing={stair_spacing}
.csparam period={period}
.csparam store_end={store_end}
.csparam first_strobe={first_strobe}
.csparam stop_time={stair_start + (stair_count + 1) * period}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* storage for four cycles
vstore storesource 0 pulse(0 {vdd} -1n 100p 100p {store_end + 0.95n} 1)
rstore storesource store 500
vstoreb storebsource 0 pulse({vdd} 0 -1n 100p 100p {store_end + 0.95n} 1)
rstoreb storebsource storeb 500

* clock from the end of storage, decisions enabled with it
vclock clocksource 0 pulse(0 {vdd} {store_end} 100p 100p {period/2 - 100p} {period})
rclock clocksource clock 500
venable enablesource 0 pwl(0 0 {store_end} 0 {store_end + 100p} {vdd})
renable enablesource enable 500

* device under test
xcomparator line ref outp outn clock enable cmp vdd vss comparator
xswitch store storeb line ref outn outp vdd vss line_switch
xbuffer cmp vss vss vdd vdd cmpbuffered sky130_fd_sc_hd__buf_2

* line load, 216 units
xline1 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline2 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline3 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline4 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline5 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline6 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline7 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline8 line vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* reference load, equal to the line
xref1 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref2 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref3 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref4 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref5 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref6 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref7 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref8 ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* staircase coupled onto the line
* the first step goes far below to clear the latch, then each step ramps in 100 ps from the level before
bstair stairsource 0 v = {vdd/2} + {stair_step} * (time < {stair_start} ? 0 :
+ floor((time - {stair_start}) / {period}) < 1 ? -200 * min((time - {stair_start}) / 100p, 1) :
+ floor((time - {stair_start}) / {period}) < 2 ? -200 + ({stair_first} + 200)
+ * min((time - {stair_start} - {period}) / 100p, 1) :
+ {stair_first} + {stair_spacing} * (floor((time - {stair_start}) / {period}) - 2
+ + min((time - {stair_start} - {period} * floor((time - {stair_start}) / {period})) / 100p, 1)))
rstair stairsource stair 500
xcoupleline line stair sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* equal coupling on the reference, held still
vhold holdsource 0 {vdd/2}
rhold holdsource hold 500
xcoupleref ref hold sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
save line ref cmp
let threshold = vdd_level / 2
set pass = coarse
set fine = 0

* coarse pass ten steps a strobe, then a fine pass one step a strobe from the last low coarse level
while 1
  tran 20p $&stop_time
  let difference = v(line) - v(ref)
  let decision = v(cmp)
  linearize difference decision
  let step = time[1] - time[0]
  let stored_index = floor((store_end - 0.1n) / step + 0.5)
  let stored = difference[stored_index]

  * the first strobe clears the latch and the second is still below range
  * each decision is read just before its strobe falls, so a glitch on cmp is not taken for a flip
  let flip = -1
  let strobe_index = 0
  while strobe_index lt stair_count + 1
    let read_index = floor((first_strobe + strobe_index * period + period / 2 - 0.2n) / step + 0.5)
    if decision[read_index] gt threshold
      let flip = strobe_index
      break
    end
    let strobe_index = strobe_index + 1
  end
  if flip lt 2
    echo "no flip inside the $pass staircase, first high decision at strobe $&flip"
    break
  end

  if $fine eq 0
    let fine_first = coarse_first + (flip - 2) * coarse_spacing
    alterparam stair_first = $&fine_first
    alterparam stair_spacing = 1
    reset
    set pass = fine
    set fine = 1
  else
    let flip_index = floor((first_strobe + flip * period - 0.05n) / step + 0.5)
    let residual_mv = 1000 * (difference[flip_index] - stored)
    let stored_mv = 1000 * stored
    echo "residual_mv = $&residual_mv"
    echo "stored_mv = $&stored_mv"
    break
  end
end
.endc
.end
