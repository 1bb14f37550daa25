line against reference after an analog supply step at the balance point
.option num_threads=1
* KLU factors the column's matrix about five times faster than the default solver
.option klu
.include ../cells/array.spice
.include ../cells/bitcell.spice

* supplies
* The first step goes toward the middle of the 1.62 to 1.98 V range and the second returns, so that the
* supply never leaves the range at a corner's end.
.param supply_step={vdd < 1.8 ? 30m : -30m}
.csparam supply_step={supply_step}
vanalog vdd_analog 0 pwl(0 {vdd} 19n {vdd} 20n {vdd+supply_step} 25n {vdd+supply_step} 26n {vdd})
vdigital vdd_digital 0 {vdd}

* write all ones, every row selected
vd d_source 0 {vdd}
rd d_source d 300
vwe we_source 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
rwe we_source we 300
vwsel wsel_source 0 {vdd}
rwsel wsel_source wsel 300
xwrite_enable we win 0 0 vdd_digital vdd_digital write sky130_fd_sc_hd__and2_4
xwrite d write bl blb vdd_digital 0 write_driver

* storage, the window closes with it
vstore store_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rstore store_source store 300
vstoreb storeb_source 0 pwl(0 0 10n 0 10.1n {vdd})
rstoreb storeb_source storeb 300
vwin win_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rwin win_source win 300

* line loads, comparator with the strobe held low
xswitch store storeb line ref outn outp vdd_analog 0 line_switch
xcomparator line ref outp outn strobe strobe cmp vdd_analog 0 comparator
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 300
ccmp cmp 0 5f

* count of 32 after the 64 and 32 trials, half a count above balance
* The 64 group falls with the half unit and the rows, then returns while the 32 group falls. The 1 group
* falls last, and its step is the count.
vhalfb halfb_source 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
rhalfb halfb_source halfb 300
vdb6 db6_source 0 pwl(0 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0)
rdb6 db6_source db6 300
vdb5 db5_source 0 pwl(0 0 15n 0 15.1n {vdd})
rdb5 db5_source db5 300
vdb_rest db_rest_source 0 0
rdb_rest db_rest_source db_rest 300
vdb0 db0_source 0 pwl(0 0 31n 0 31.1n {vdd})
rdb0 db0_source db0 300
xdac line ref db6 db5 db_rest db_rest db_rest db_rest db0 halfb vdd_analog 0 dac

* rows, even rows driven with weight 1
* One driver with m=32 drives the 32 driven rows and another the 32 idle rows, so that each row sees its own
* driver's strength. Sixty-four drivers gave the same figure within 0.00001 count per mV at tt.
ven en_source 0 pwl(0 0 12n 0 12.1n {vdd})
ren en_source en 300
vdriven driven_source 0 {vdd}
rdriven driven_source driven 300
vidle idle_source 0 0
ridle idle_source idle 300
xrow_driven driven en wsel write in_driven inb_driven wl_driven vdd_analog 0 row_driver m=32
xrow_idle idle en wsel write in_idle inb_idle wl_idle vdd_analog 0 row_driver m=32

xarray line bl blb vdd_analog 0
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ in_driven in_idle in_driven in_idle in_driven in_idle in_driven in_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle inb_driven inb_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle
+ wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle wl_driven wl_idle array

.save v(line) v(ref)
.control
tran 100p 35n
let difference = v(line) - v(ref)
meas tran floated find difference at=11.9n
meas tran balance find difference at=19n
meas tran first find difference at=25n
meas tran second find difference at=31n
meas tran lowered find difference at=35n
let count = second - lowered
let balance_counts = (balance - floated) / count
* a failed write or trial leaves the line far from half a count above balance, and the run fails
if abs(balance_counts - 0.5) gt 0.25
  echo "supply_sensitivity: the line is $&balance_counts counts from balance, not 0.5"
  quit 1
end
let step_mv = 1000 * supply_step
let first_signed = (first - balance) / count / step_mv
let second_signed = (second - first) / count / (-step_mv)
let sensitivity = max(abs(first_signed), abs(second_signed))
let count_mv = 1000 * count
let first_shift_mv = 1000 * (first - balance)
let second_shift_mv = 1000 * (second - first)
echo "count_mv = $&count_mv"
echo "balance_counts = $&balance_counts"
echo "step_mv = $&step_mv"
echo "first_shift_mv = $&first_shift_mv"
echo "second_shift_mv = $&second_shift_mv"
echo "first_signed_counts_per_mv = $&first_signed"
echo "second_signed_counts_per_mv = $&second_signed"
echo "counts_per_mv = $&sensitivity"
.endc
.end
