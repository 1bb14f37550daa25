line capacitance and the reference's follow against the line's level, the reference's capacitance and a unit capacitor
.option num_threads=1
.option klu
.include ../cells/array.spice
.include ../cells/bitcell.spice

* probe frequency, far above the holding resistors' corner and far below the preamplifier's pole
.csparam probe_frequency=1e7
* line levels from the stored level, in mV: a conversion spans 63.5 counts below to 31.5 above
.csparam lowest_level=-700 highest_level=350 level_step=25

* supply
vsupply supply 0 {vdd}

* storage, closed for the operating point and opened before the small-signal runs
vstore store_source 0 {vdd}
rstore store_source store 300
vstoreb storeb_source 0 0
rstoreb storeb_source storeb 300
xswitch store storeb line ref outn outp supply 0 line_switch

* preamplifier, the latch in reset
xcomparator line ref outp outn strobe strobe cmp supply 0 comparator
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 300
ccmp cmp 0 5f

* line and reference levels
* Once the switches open, these resistors set the levels for the operating point and leave the line and the
* reference floating on their capacitors above a few hertz.
vline_level line_level 0 {vdd/2}
rline_level line_level line 1e9 noisy=0
vref_level ref_level 0 {vdd/2}
rref_level ref_level ref 1e9 noisy=0

* probes for the capacitance of the line and the reference
iline_probe 0 line dc 0 ac 1
iref_probe 0 ref dc 0 ac 0

* dac in its reset state
vdb db_source 0 0
rdb db_source db 300
vhalfb halfb_source 0 {vdd}
rhalfb halfb_source halfb 300
xdac line ref db db db db db db db halfb supply 0 dac

* one unit capacitor alone, whose value at the corner the model adds to the strap that the netlist gives
xunit_probe unit_probe 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
runit_probe unit_probe 0 1k

* array, every row idle and no write
vd d_source 0 0
rd d_source d 300
vwe we_source 0 0
rwe we_source we 300
vwin win_source 0 0
rwin win_source win 300
xwrite_enable we win 0 0 supply supply write sky130_fd_sc_hd__and2_4
xwrite d write bl blb supply 0 write_driver
vin_idle in_idle_source 0 0
rin_idle in_idle_source in_idle 300
vinb_idle inb_idle_source 0 {vdd}
rinb_idle inb_idle_source inb_idle 300
vwl_idle wl_idle_source 0 0
rwl_idle wl_idle_source wl_idle 300
xarray line bl blb supply 0
+ in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle
+ in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle
+ in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle
+ in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle
+ inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle
+ inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle
+ inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle
+ inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle inb_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle array

.control
* storage operating point
op
set stored_line = "$&v(line)"
set stored_ref = "$&v(ref)"
set supply_level = "$&v(supply)"

* open the switches and hold the stored reference
alter vref_level dc = $stored_ref
alter vstore dc = 0
alter vstoreb dc = $supply_level

* the reference's capacitance, the line at its stored level
alter vline_level dc = $stored_line
op
alter iline_probe acmag = 0
alter iref_probe acmag = 1
ac lin 1 $&probe_frequency $&probe_frequency
let reference_ff = 1e15 * imag(1 / v(ref)) / (2 * pi * $&probe_frequency)
echo "stored_reference_ff = $&reference_ff"
alter iref_probe acmag = 0
alter iline_probe acmag = 1

* a unit's capacitor, for the charge of a plate's swing
let unit_ff = 1e15 * @c.xunit_probe.c1[capacitance]
echo "unit_capacitor_ff = $&unit_ff"

* the line at each level, the reference floating at its stored level
* Every op and ac run makes a new plot that drops the vectors of the last, so the loop keeps its values in
* variables. follow is the reference's small-signal move for a move of the line, through the preamplifier pair.
set shift = "$&lowest_level"
let levels = (highest_level - lowest_level) / level_step + 1
repeat $&levels
  let line_level = $stored_line + $shift / 1000
  alter vline_level dc = $&line_level
  op
  ac lin 1 $&probe_frequency $&probe_frequency
  let line_ff = 1e15 * imag(1 / v(line)) / (2 * pi * $&probe_frequency)
  let follow = real(v(ref) / v(line))
  echo "level $shift mv = $&line_ff ff, follow $&follow"
  let next = $shift + $&level_step
  set shift = "$&next"
end
.endc
.end
