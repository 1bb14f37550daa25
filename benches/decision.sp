decision time of the comparator for a half-count input of each sign
.option num_threads=1

.param period=6.25n
.param store_end={4 * period}
* half a count of the line, vdd over 191.5 units plus 25 units of parasitic, halved
.param half_count={vdd / 433}
* the coupling unit and the line load divide the source step by about 61
.param input_step={61 * half_count}
.csparam period={period}
.csparam store_end={store_end}
.csparam vdd_level={vdd}
.csparam stop_time={store_end + 3 * period}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock and decision enable
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p {period / 2 - 100p} {period})
rclock clocksource clock 500
venable enablesource 0 pwl(0 0 {store_end + 0.3n} 0 {store_end + 0.4n} {vdd})
renable enablesource enable 500

* storage for four cycles
vstore storesource 0 pwl(0 {vdd} {store_end} {vdd} {store_end + 100p} 0)
rstore storesource store 500
vstoreb storebsource 0 pwl(0 0 {store_end} 0 {store_end + 100p} {vdd})
rstoreb storebsource storeb 500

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

* input steps at each clock rise: below, above, below
vinput inputsource 0 pwl(0 {vdd / 2}
+ {store_end + 0.3n} {vdd / 2} {store_end + 0.4n} {vdd / 2 - input_step}
+ {store_end + period + 0.3n} {vdd / 2 - input_step} {store_end + period + 0.4n} {vdd / 2 + input_step}
+ {store_end + 2 * period + 0.3n} {vdd / 2 + input_step} {store_end + 2 * period + 0.4n} {vdd / 2 - input_step})
rinput inputsource input 500
xcoupleline line input sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* equal coupling on the reference, held still
vhold holdsource 0 {vdd / 2}
rhold holdsource hold 500
xcoupleref ref hold sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
save clock xcomparator.strobe cmp line ref
tran 20p $&stop_time
let threshold = vdd_level / 2
let difference = v(line) - v(ref)
let stored_at = store_end - 0.1n
meas tran stored find difference at=$&stored_at

* rising decision in the second decision cycle, falling decision in the third
let clock_edge = -1
let strobe_high = -1
let cmp_high = -1
let strobe_low = -1
let cmp_low = -1
let high_from = store_end + 1.5 * period - 0.5n
let low_from = store_end + 2.5 * period - 0.5n
meas tran clock_edge when v(clock)=$&threshold fall=1 td=$&high_from
meas tran strobe_high when v(xcomparator.strobe)=$&threshold rise=1 td=$&high_from
meas tran cmp_high when v(cmp)=$&threshold rise=1 td=$&high_from
meas tran strobe_low when v(xcomparator.strobe)=$&threshold rise=1 td=$&low_from
meas tran cmp_low when v(cmp)=$&threshold fall=1 td=$&low_from

* each decision must still stand just before its strobe falls
let high_read = store_end + 2 * period - 0.2n
let low_read = store_end + 3 * period - 0.2n
meas tran high_level find v(cmp) at=$&high_read
meas tran low_level find v(cmp) at=$&low_read
meas tran high_input find difference at=$&strobe_high
meas tran low_input find difference at=$&strobe_low

let valid = clock_edge gt 0 & strobe_high gt 0 & cmp_high gt strobe_high & strobe_low gt 0 & cmp_low gt strobe_low
if valid & high_level > threshold & low_level < threshold & cmp_high < high_read & cmp_low < low_read
  let clock_fall_to_strobe_ns = 1e9 * (strobe_high - clock_edge)
  let strobe_to_cmp_ns = 1e9 * max(cmp_high - strobe_high, cmp_low - strobe_low)
  let input_high_mv = 1000 * (high_input - stored)
  let input_low_mv = 1000 * (low_input - stored)
  echo "clock_fall_to_strobe_ns = $&clock_fall_to_strobe_ns"
  echo "strobe_to_cmp_ns = $&strobe_to_cmp_ns"
  echo "input_high_mv = $&input_high_mv"
  echo "input_low_mv = $&input_low_mv"
else
  echo "a decision is missing or wrong"
end
.endc
.end
