storage settling from a common offset of line and reference
.option num_threads=1

* storage closes, opens for one cycle while the plates lift both caps, then closes again
.param period={1u / clock_mhz}
.param first_open={16 * period}
.param second_close={17 * period}
.param plate_step=103m
.csparam period={period}
.csparam first_open={first_open}
.csparam second_close={second_close}
.csparam stop_time={second_close + 24 * period}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* storage control
vstore storesource 0 pwl(0 {vdd} {16u / clock_mhz} {vdd} {16u / clock_mhz + 100p} 0
+ {17u / clock_mhz} 0 {17u / clock_mhz + 100p} {vdd})
rstore storesource store 500
vstoreb storebsource 0 pwl(0 0 {first_open} 0 {first_open + 100p} {vdd}
+ {second_close} {vdd} {second_close + 100p} 0)
rstoreb storebsource storeb 500
vstrobe strobesource 0 0
rstrobe strobesource strobe 500

* device under test
xcomparator line ref outp outn strobe strobe cmp vdd vss comparator
xswitch store storeb line ref outn outp vdd vss line_switch
xbuffer cmp vss vss vdd vdd cmpbuffered sky130_fd_sc_hd__buf_2

* plates of both loads, lifted while the gates are open
* 103 mV on the plates moves the floating line and reference by about 100 mV
vplate platesource 0 pwl(0 0 {first_open + period / 2} 0 {first_open + period / 2 + 100p} {plate_step})
rplate platesource plate 200

* line load, 216 units
xline1 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline2 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline3 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline4 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline5 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline6 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline7 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xline8 line plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* reference load, equal to the line
xref1 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref2 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref3 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref4 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref5 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref6 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref7 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xref8 ref plate sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
save line ref
tran 20p $&stop_time
let difference = v(line) - v(ref)
let common = (v(line) + v(ref)) / 2
linearize difference common
let step = time[1] - time[0]
let settled_index = floor((first_open - 0.1n) / step + 0.5)
let start_index = floor((second_close - 0.1n) / step + 0.5)
let four_index = floor((second_close + 4 * period) / step + 0.5)
let sixteen_index = floor((second_close + 16 * period) / step + 0.5)
let settled = difference[settled_index]
let applied_offset_mv = 1000 * (common[start_index] - common[settled_index])
let error_4_mv = 1000 * abs(difference[four_index] - settled)
let error_16_mv = 1000 * abs(difference[sixteen_index] - settled)
let common_error_4_mv = 1000 * (common[four_index] - common[settled_index])
echo "applied_offset_mv = $&applied_offset_mv"
echo "error_4_mv = $&error_4_mv"
echo "error_16_mv = $&error_16_mv"
echo "common_error_4_mv = $&common_error_4_mv"
.endc
.end
