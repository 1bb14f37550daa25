comparator input noise of the preamplifier, an estimate from .noise
.option num_threads=1
* KLU breaks .noise, so the Sparse solver is chosen
.option sparse
.include ../cells/array.spice
.include ../cells/bitcell.spice

* the band integrated at the preamplifier output
* The output pole of the preamplifier limits the noise that the latch sees, so the band reaches far above it.
* Offset storage cancels noise slower than the time from storage to the last decision, about 50 ns, so the
* band starts at 1 MHz, which keeps some flicker noise that storage removes.
.csparam band_low=1e6
.csparam band_high=1e11

* supply
vsupply supply 0 {vdd}

* storage, closed for the operating point and opened before the small-signal runs
vstore store_source 0 {vdd}
rstore store_source store 300
vstoreb storeb_source 0 0
rstoreb storeb_source storeb 300
xswitch store storeb line ref outn outp supply 0 line_switch

* preamplifier, the latch in reset
* vin is the input of the noise run, in series with the preamplifier's gate on the line side
vin line line_gate dc 0 ac 1
xcomparator line_gate ref outp outn strobe strobe cmp supply 0 comparator
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 300
ccmp cmp 0 5f

* line and reference levels
* Once the switches open, these noiseless resistors hold the stored levels for the operating point and
* leave the line and the reference floating on their capacitors above a few hertz.
vline_level line_level 0 {vdd/2}
rline_level line_level line 1e9 noisy=0
vref_level ref_level 0 {vdd/2}
rref_level ref_level ref 1e9 noisy=0

* dac in its reset state
vdb db_source 0 0
rdb db_source db 300
vhalfb halfb_source 0 {vdd}
rhalfb halfb_source halfb 300
xdac line ref db db db db db db db halfb supply 0 dac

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
let stored_line = v(line)
let stored_ref = v(ref)
let supply_level = v(supply)
let stored_difference = v(outp) - v(outn)
set stored_difference = $&stored_difference

* open the switches and hold the stored levels
alter vline_level dc = $&stored_line
alter vref_level dc = $&stored_ref
alter vstore dc = 0
alter vstoreb dc = $&supply_level
op
let held_error = abs(v(outp) - v(outn) - $stored_difference)
set held_error = $&held_error

* gain from the line to the preamplifier output, and its pole
ac dec 20 $&band_low $&band_high
let gain = abs(v(outp) - v(outn))
let dc_gain = gain[0]
let half_power = dc_gain / sqrt(2)
meas ac pole_hz when gain = $&half_power
set dc_gain = $&dc_gain
set pole_hz = $&pole_hz

* preamplifier noise at its output over the band, referred to the line by the gain at the band's start
noise v(outp, outn) vin dec 20 $&band_low $&band_high 1
let preamp_v = onoise_total / $dc_gain
* the load resistors are the kit's poly model, which must make noise
let loads_v = sqrt(onoise_total_r.xcomparator.xrloadn.rbody^2 + onoise_total_r.xcomparator.xrloadn.rhead^2
+ + onoise_total_r.xcomparator.xrloadp.rbody^2 + onoise_total_r.xcomparator.xrloadp.rhead^2) / $dc_gain

let held_mv = 1000 * $held_error
let pole_mhz = $pole_hz / 1e6
let loads_uv = 1e6 * loads_v
let input_uv = 1e6 * preamp_v
echo "estimate from .noise: preamplifier output noise from 1 MHz to 100 GHz over its gain"
echo "the StrongARM latch's own noise is not included, and kT/C of the line and the reference is a term of the model"
echo "held_output_shift_mv = $&held_mv"
echo "preamp_gain = $dc_gain"
echo "preamp_pole_mhz = $&pole_mhz"
echo "load_resistor_noise_uv = $&loads_uv"
echo "input_noise_uv = $&input_uv"
.endc
.end
