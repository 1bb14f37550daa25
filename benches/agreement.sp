shared line of the pattern set on the whole column
.option num_threads=1
* KLU factors the column's matrix about five times faster than the default solver, and bypass skips
* transistors whose terminal voltages moved by less than the tolerances
.option klu bypass=1
.param period=6.25n edge=100p t0=2n

* schedule in clock periods after t0
* The write of ones starts half a period before D rises, so that the rows of weight 0 are closed first.
.param ones_start=1.5 data_rise=2 write_end=3.75 window_end=4 store_end=8 share=9 settle=5n
.include ../cells/array.spice
.include ../cells/bitcell.spice
.include ../cells/column.spice
.include rows/agreement_rows.inc

* supplies
vanalog vdd_analog 0 {vdd}
vdigital vdd_digital 0 {vdd}

* clock held low
* With STROBE_EN low the strobe gate and the equaliser ignore CLK, so the latch is never clocked.
vclock clock_source 0 0
rclock clock_source clk 100

* write zeros into every row, then ones into the rows of weight 1
vwrite we_source 0 pwl(0 {vdd} {t0+write_end*period} {vdd} {t0+write_end*period+edge} 0)
rwrite we_source we 200
vwindow win_source 0 pwl(0 {vdd} {t0+window_end*period} {vdd} {t0+window_end*period+edge} 0)
rwindow win_source win_l 200
vd d_source 0 pwl(0 0 {t0+data_rise*period} 0 {t0+data_rise*period+edge} {vdd})
rd d_source d 200

* storage, then the line floats for one period
vstore store_source 0 pwl(0 {vdd} {t0+store_end*period} {vdd} {t0+store_end*period+edge} 0)
rstore store_source store_l 200

* share step
* EN and the half unit rise and the 64 group falls in one step, as in cycle 5 of a conversion
ven en_source 0 pwl(0 0 {t0+share*period} 0 {t0+share*period+edge} {vdd})
ren en_source en_l 200
vhalf half_source 0 pwl(0 0 {t0+share*period} 0 {t0+share*period+edge} {vdd})
rhalf half_source half_l 200
vgroup64 group64_source 0 pwl(0 {vdd} {t0+share*period} {vdd} {t0+share*period+edge} 0)
rgroup64 group64_source group64 200
vhigh high_source 0 {vdd}
rhigh high_source high 200
vstrobe strobe_source 0 0
rstrobe strobe_source strobe_en_l 200

xcolumn vdd_analog vdd_digital 0 clk we d store_l en_l half_l strobe_en_l win_l
+ group64 high high high high high high cmp_l
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ x16 x17 x18 x19 x20 x21 x22 x23 x24 x25 x26 x27 x28 x29 x30 x31
+ x32 x33 x34 x35 x36 x37 x38 x39 x40 x41 x42 x43 x44 x45 x46 x47
+ x48 x49 x50 x51 x52 x53 x54 x55 x56 x57 x58 x59 x60 x61 x62 x63
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wsel16 wsel17 wsel18 wsel19 wsel20 wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ wsel32 wsel33 wsel34 wsel35 wsel36 wsel37 wsel38 wsel39 wsel40 wsel41 wsel42 wsel43 wsel44 wsel45 wsel46 wsel47
+ wsel48 wsel49 wsel50 wsel51 wsel52 wsel53 wsel54 wsel55 wsel56 wsel57 wsel58 wsel59 wsel60 wsel61 wsel62 wsel63
+ column
ccmp cmp_l 0 2f

* times for the control section, which reads no parameters
.csparam stop_time={t0+share*period+settle+0.5n}
.csparam stored_time={t0+share*period-edge}
.csparam shared_time={t0+share*period+settle}
.csparam half_supply={vdd/2}

.save v(xcolumn.line) v(xcolumn.ref) v(xcolumn.store)
.control
tran 100p $&stop_time
* A failed measure keeps the value it had, so each starts from one that no measure gives.
* The measures read the difference itself, since a measure keeps seven digits of what it reads.
let difference = v(xcolumn.line) - v(xcolumn.ref)
let line = v(xcolumn.line)
let unread = 1e9
let stored = unread
let shared = unread
let line_stored = unread
let line_shared = unread
let store_fall = unread
meas tran stored find difference at=$&stored_time
meas tran shared find difference at=$&shared_time
meas tran line_stored find line at=$&stored_time
meas tran line_shared find line at=$&shared_time
meas tran store_fall when v(xcolumn.store)=$&half_supply fall=1
let missing = (stored eq unread) + (shared eq unread) + (line_stored eq unread) + (line_shared eq unread)
let missing = missing + (store_fall eq unread)
if missing gt 0
  echo "error: a measure of the shared line failed"
else
  let stored_mv = 1000 * stored
  let shared_mv = 1000 * shared
  let line_stored_mv = 1000 * line_stored
  let line_shared_mv = 1000 * line_shared
  let stored_delay_ns = 1e9 * (stored_time - store_fall)
  let share_delay_ns = 1e9 * (shared_time - store_fall)
  echo "stored_mv = $&stored_mv"
  echo "shared_mv = $&shared_mv"
  echo "line_stored_mv = $&line_stored_mv"
  echo "line_shared_mv = $&line_shared_mv"
  echo "stored_delay_ns = $&stored_delay_ns"
  echo "share_delay_ns = $&share_delay_ns"
end
.endc
.end
