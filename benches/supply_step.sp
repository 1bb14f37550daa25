analog supply steps after storage on the whole column, converted back to back
.option num_threads=1

.include column_bench.inc
.include rows/supply_step_rows.inc

* every weight written to 1, then one conversion for each count of the supply steps
vwe we_source 0 pwl(0 {vdd} {t0+9.25*period} {vdd} {t0+9.25*period+edge} 0)
rwe we_source we 200
vd d_source 0 pwl(0 0 {t0+6.75*period} 0 {t0+6.75*period+edge} {vdd})
rd d_source d 200

.save v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd_analog)
.csparam stop_time={t0+76.5*period}

.control
* analog supply steps
* column_bench.inc holds the analog source at {vdd} for every deck. Here it takes the plan's waveform before
* the run, and the digital supply stays still.
let plan = @vsupply_plan[pwl]
alter @vanalog[pwl] = plan
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time 0 $&max_step
wrdata codes.txt v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd_analog)
.endc
.end
