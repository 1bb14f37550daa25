hard counts converted back to back on the whole column
.option num_threads=1

.include column_bench.inc
.include rows/hard_rows.inc

* every weight written to 1, then one conversion for each hard count
vwe we_source 0 pwl(0 {vdd} {t0+9.25*period} {vdd} {t0+9.25*period+edge} 0)
rwe we_source we 200
vd d_source 0 pwl(0 0 {t0+6.75*period} 0 {t0+6.75*period+edge} {vdd})
rd d_source d 200

.save v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* line, preamplifier outputs and latch strobe for the trial path's margins
.save v(xcolumn.line) v(xcolumn.outp) v(xcolumn.outn) v(xcolumn.xcomparator.strobe)
.csparam stop_time={t0+125.5*period}

.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time 0 $&max_step
wrdata codes.txt v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata trials.txt v(clk) v(xcolumn.line) v(xcolumn.outp) v(xcolumn.outn) v(xcolumn.xcomparator.strobe)
.endc
.end
