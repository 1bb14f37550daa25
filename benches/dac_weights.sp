dac group weights against the mean cell unit on the floating line
.option num_threads=1

* switching events fall on a grid of step times
.param first=30n step=5n edge=100p
.func t(k) {first+k*step}
.csparam stop_time={first+33*step}

* supply
vsupply supply 0 {vdd}

* write ones into the eight cells
vd d_source 0 {vdd}
rd d_source d 300
vwe we_source 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)
rwe we_source we 300
vwsel wsel_source 0 {vdd}
rwsel wsel_source wsel 300
xwrite_enable we win 0 0 supply supply write sky130_fd_sc_hd__and2_4
xwrite d write bl blb supply 0 write_driver

* three storages, each followed by steps on the floating line
vstore store_source 0 pwl(0 {vdd} {t(-1)} {vdd} {t(-1)+edge} 0 {t(2)} 0 {t(2)+edge} {vdd} {t(5)} {vdd}
+ {t(5)+edge} 0 {t(8)} 0 {t(8)+edge} {vdd} {t(11)} {vdd} {t(11)+edge} 0)
rstore store_source store 300
vstoreb storeb_source 0 pwl(0 0 {t(-1)} 0 {t(-1)+edge} {vdd} {t(2)} {vdd} {t(2)+edge} 0 {t(5)} 0
+ {t(5)+edge} {vdd} {t(8)} {vdd} {t(8)+edge} 0 {t(11)} 0 {t(11)+edge} {vdd})
rstoreb storeb_source storeb 300
vwin win_source 0 pwl(0 {vdd} {t(-1)} {vdd} {t(-1)+edge} 0)
rwin win_source win 300

* line loads, comparator with the strobe held low
xswitch store storeb line ref outn outp supply 0 line_switch
xcomparator line ref outp outn strobe strobe cmp supply 0 comparator
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 300
ccmp cmp 0 5f

* dac
* The line's capacitance changes by about 1 % over a swing of 64 counts, as the preamplifier pair unbalances,
* so every step on the floating line stays within 6 counts of the stored level and large moves are made
* while the line is stored. After the first storage the 64 group is set against the sum of the 32 to 1
* groups, after the second the 32 group against the 16 to 1, which leaves one count of step each. After the
* third the smaller groups, the half unit and the cells switch alone, then the 16 group is set against the
* 8 to 1. The measurement fits every floating step at once.
vdb6 db6_source 0 pwl(0 0 {t(0)} 0 {t(0)+edge} {vdd} {t(1)} {vdd} {t(1)+edge} 0)
rdb6 db6_source db6 300
vdb5 db5_source 0 pwl(0 {vdd} {t(0)} {vdd} {t(0)+edge} 0 {t(1)} 0 {t(1)+edge} {vdd} {t(2)+1n} {vdd}
+ {t(2)+1n+edge} 0 {t(6)} 0 {t(6)+edge} {vdd} {t(7)} {vdd} {t(7)+edge} 0 {t(8)+1n} 0 {t(8)+1n+edge} {vdd})
rdb5 db5_source db5 300
vdb4 db4_source 0 pwl(0 {vdd} {t(0)} {vdd} {t(0)+edge} 0 {t(1)} 0 {t(1)+edge} {vdd} {t(6)} {vdd} {t(6)+edge} 0
+ {t(7)} 0 {t(7)+edge} {vdd} {t(8)+1n} {vdd} {t(8)+1n+edge} 0 {t(31)} 0 {t(31)+edge} {vdd} {t(32)} {vdd}
+ {t(32)+edge} 0)
rdb4 db4_source db4 300
vdb3 db3_source 0 pwl(0 {vdd} {t(0)} {vdd} {t(0)+edge} 0 {t(1)} 0 {t(1)+edge} {vdd} {t(6)} {vdd} {t(6)+edge} 0
+ {t(7)} 0 {t(7)+edge} {vdd} {t(27)} {vdd} {t(27)+edge} 0 {t(28)} 0 {t(28)+edge} {vdd} {t(31)} {vdd}
+ {t(31)+edge} 0 {t(32)} 0 {t(32)+edge} {vdd})
rdb3 db3_source db3 300
vdb2 db2_source 0 pwl(0 {vdd} {t(0)} {vdd} {t(0)+edge} 0 {t(1)} 0 {t(1)+edge} {vdd} {t(6)} {vdd} {t(6)+edge} 0
+ {t(7)} 0 {t(7)+edge} {vdd} {t(8)+1n} {vdd} {t(8)+1n+edge} 0 {t(13)} 0 {t(13)+edge} {vdd} {t(14)} {vdd}
+ {t(14)+edge} 0 {t(24)} 0 {t(24)+edge} {vdd} {t(29)} {vdd} {t(29)+edge} 0 {t(30)} 0 {t(30)+edge} {vdd}
+ {t(31)} {vdd} {t(31)+edge} 0 {t(32)} 0 {t(32)+edge} {vdd})
rdb2 db2_source db2 300
vdb1 db1_source 0 pwl(0 {vdd} {t(0)} {vdd} {t(0)+edge} 0 {t(1)} 0 {t(1)+edge} {vdd} {t(6)} {vdd} {t(6)+edge} 0
+ {t(7)} 0 {t(7)+edge} {vdd} {t(12)} {vdd} {t(12)+edge} 0 {t(15)} 0 {t(15)+edge} {vdd} {t(17)} {vdd}
+ {t(17)+edge} 0 {t(18)} 0 {t(18)+edge} {vdd} {t(31)} {vdd} {t(31)+edge} 0 {t(32)} 0 {t(32)+edge} {vdd})
rdb1 db1_source db1 300
vdb0 db0_source 0 pwl(0 {vdd} {t(0)} {vdd} {t(0)+edge} 0 {t(1)} 0 {t(1)+edge} {vdd} {t(6)} {vdd} {t(6)+edge} 0
+ {t(7)} 0 {t(7)+edge} {vdd} {t(8)+1n} {vdd} {t(8)+1n+edge} 0 {t(16)} 0 {t(16)+edge} {vdd} {t(19)} {vdd}
+ {t(19)+edge} 0 {t(21)} 0 {t(21)+edge} {vdd} {t(22)} {vdd} {t(22)+edge} 0 {t(30)} 0 {t(30)+edge} {vdd}
+ {t(31)} {vdd} {t(31)+edge} 0 {t(32)} 0 {t(32)+edge} {vdd})
rdb0 db0_source db0 300
vhalfb halfb_source 0 pwl(0 {vdd} {t(20)} {vdd} {t(20)+edge} 0 {t(23)} 0 {t(23)+edge} {vdd})
rhalfb halfb_source halfb 300
xdac line ref db6 db5 db4 db3 db2 db1 db0 halfb supply 0 dac

* eight cells that rise and fall together and make the mean cell unit
* The mean unit's own mismatch dominates: the 64 group's error has a sigma of sqrt(64 + 64^2/8) = 24 times
* that of one unit.
vx x_source 0 pwl(0 0 {t(25)} 0 {t(25)+edge} {vdd} {t(26)} {vdd} {t(26)+edge} 0)
rx x_source x 300
ven en_source 0 {vdd}
ren en_source en 300
xrow0 x en wsel write in0 inb0 wl0 supply 0 row_driver
xcell0 line in0 inb0 wl0 bl blb supply 0 bitcell
xrow1 x en wsel write in1 inb1 wl1 supply 0 row_driver
xcell1 line in1 inb1 wl1 bl blb supply 0 bitcell
xrow2 x en wsel write in2 inb2 wl2 supply 0 row_driver
xcell2 line in2 inb2 wl2 bl blb supply 0 bitcell
xrow3 x en wsel write in3 inb3 wl3 supply 0 row_driver
xcell3 line in3 inb3 wl3 bl blb supply 0 bitcell
xrow4 x en wsel write in4 inb4 wl4 supply 0 row_driver
xcell4 line in4 inb4 wl4 bl blb supply 0 bitcell
xrow5 x en wsel write in5 inb5 wl5 supply 0 row_driver
xcell5 line in5 inb5 wl5 bl blb supply 0 bitcell
xrow6 x en wsel write in6 inb6 wl6 supply 0 row_driver
xcell6 line in6 inb6 wl6 bl blb supply 0 bitcell
xrow7 x en wsel write in7 inb7 wl7 supply 0 row_driver
xcell7 line in7 inb7 wl7 bl blb supply 0 bitcell

* unit capacitors of the other 56 rows, whose idle gates hold their plates at VSS
xidle0 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle1 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle2 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle3 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle4 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle5 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle6 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle7 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle8 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle9 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle10 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle11 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle12 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle13 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle14 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle15 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle16 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle17 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle18 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle19 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle20 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle21 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle22 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle23 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle24 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle25 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle26 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle27 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle28 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle29 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle30 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle31 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle32 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle33 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle34 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle35 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle36 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle37 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle38 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle39 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle40 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle41 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle42 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle43 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle44 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle45 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle46 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle47 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle48 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle49 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle50 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle51 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle52 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle53 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle54 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xidle55 line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.save v(line) v(store) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0) v(halfb) v(x)
.save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time
wrdata dac_weights.txt v(line) v(store) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0) v(halfb) v(x) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.endc
.end
