dac group weights against the mean cell unit on the floating line
.option num_threads=1
* KLU factors the matrix of 64 rows about five times faster than the default solver, and bypass skips the
* transistors of the static rows. Bypass moved a group's weight by under 0.004 count and took 30 % of the time.
.option klu bypass=1
* the blocks around the dac, for a configuration that lists the dac alone
.include ../cells/array.spice
.include ../cells/bitcell.spice
.include ../cells/write_driver.spice
.include ../cells/line_switch.spice
.include ../cells/comparator.spice
.include ../cells/dac.spice

* switching events fall on a grid of step times
.param first=20n step=4n edge=100p
.func t(k) {first+k*step}
.csparam stop_time={first+33*step}

* supply
vsupply supply 0 {vdd}

* write ones into every cell
vd d_source 0 {vdd}
rd d_source d 300
vwe we_source 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)
rwe we_source we 300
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

* eight rows that rise and fall together and make the mean cell unit
* The mean unit's own mismatch dominates: the 64 group's error has a sigma of sqrt(64 + 64^2/8) = 24 times
* that of one unit.
* Sources stand in for the row drivers, since the bench fits settled steps and the drivers only set their edges.
vx x 0 pwl(0 0 {t(25)} 0 {t(25)+edge} {vdd} {t(26)} {vdd} {t(26)+edge} 0)
vxb xb 0 pwl(0 {vdd} {t(25)} {vdd} {t(25)+edge} 0 {t(26)} 0 {t(26)+edge} {vdd})
rin0 x in0 300
rinb0 xb inb0 300
rin1 x in1 300
rinb1 xb inb1 300
rin2 x in2 300
rinb2 xb inb2 300
rin3 x in3 300
rinb3 xb inb3 300
rin4 x in4 300
rinb4 xb inb4 300
rin5 x in5 300
rinb5 xb inb5 300
rin6 x in6 300
rinb6 xb inb6 300
rin7 x in7 300
rinb7 xb inb7 300
* every word line opens with the write window, so the 56 idle rows hold known weights
vwl wl_source 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)
rwl wl_source wl 300

xarray line bl blb supply 0
+ in0 in1 in2 in3 in4 in5 in6 in7 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ inb0 inb1 inb2 inb3 inb4 inb5 inb6 inb7 supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl array

.save v(line) v(store) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0) v(halfb) v(x)
.save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time
wrdata dac_weights.txt v(line) v(store) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0) v(halfb) v(x) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.endc
.end
