random inputs and weights on the whole column
.option num_threads=1
.param clock_mhz=160

.include column_bench.inc
.include rows/random_rows.inc

* one write of the random weights, then four conversions
vwe we_source 0 pwl(0 {vdd} {t0+9.25*period} {vdd} {t0+9.25*period+edge} 0)
rwe we_source we 200
vd d_source 0 pwl(0 0 {t0+6.75*period} 0 {t0+6.75*period+edge} {vdd})
rd d_source d 200

.save v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(store_l) i(vanalog)
* the energy window runs to the end of the last conversion, phase 0 of the next
.csparam stop_time={t0+77.5*period}

.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time 0 $&max_step
wrdata codes.txt v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(store_l) i(vanalog)
.endc
.end
