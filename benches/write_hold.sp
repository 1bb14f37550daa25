write requested during a conversion
.option num_threads=1
.param clock_mhz=160

.include column_bench.inc
.include rows/hold_rows.inc

* zeros written to every row, then rows 0 to 31 driven
* WE rises between the bit 5 and bit 4 decisions with rows 0 to 31 selected and D high, and is held
* until the write has been granted and done, as a user waiting for WIN would hold it
vwe we_source 0 pwl(0 {vdd} {t0+6.25*period} {vdd} {t0+6.25*period+edge} 0 {t0+21.2*period} 0
+ {t0+21.2*period+edge} {vdd} {t0+32.5*period} {vdd} {t0+32.5*period+edge} 0)
rwe we_source we 200
vd d_source 0 pwl(0 0 {t0+19.5*period} 0 {t0+19.5*period+edge} {vdd})
rd d_source d 200

.save v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(store_l)
.csparam stop_time={t0+48.5*period}

.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time 0 $&max_step
wrdata codes.txt v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(store_l)
.endc
.end
