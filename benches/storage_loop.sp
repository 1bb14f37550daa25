storage loop gain of the preamplifier closed through the line switches
.option num_threads=1

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* storage held closed, latch in reset
vstore storesource 0 {vdd}
rstore storesource store 500
vstoreb storebsource 0 0
rstoreb storebsource storeb 500
vstrobe strobesource 0 0
rstrobe strobesource strobe 500

* device under test
xcomparator inp inn outp outn strobe strobe cmp vdd vss comparator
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

* loop break at the pair gates
* the inductors close the loop at dc only and the capacitors inject the test signal above 1 kHz
lbreakp line inp 1e6
lbreakn ref inn 1e6
cinjectp inp injectp 1
cinjectn inn injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180

.control
save inp inn line ref
ac dec 20 10k 10g
let differential = -(v(line) - v(ref)) / (v(inp) - v(inn))
wrdata loop_gain.txt differential

* common mode
alter @vinjectn[acphase] = 0
ac dec 20 10k 10g
let common = mag((v(line) + v(ref)) / (v(inp) + v(inn)))
let common_gain_peak = vecmax(common)
echo "common_mode_loop_gain_peak = $&common_gain_peak"
.endc
.end
