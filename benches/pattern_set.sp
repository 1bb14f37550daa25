pattern set converted back to back on the whole column
.option num_threads=1

.include column_bench.inc
.include rows/pattern_set_rows.inc

.save v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* two zero-weight rows, at both ends of the column, for the bottom plates of patterns 1, 2 and 6
.save v(xcolumn.xarray.xcell1_bot) v(xcolumn.xarray.xcell62_bot)
* line, reference and decisions for the datasheet's conversion plot
.save v(xcolumn.line) v(xcolumn.ref) v(cmp_l)

* time for the control section, which reads no parameters
.csparam stop_time={t0+finish*period}

.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time 0 $&max_step
wrdata codes.txt v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcolumn.xarray.xcell1_bot) v(xcolumn.xarray.xcell62_bot)
wrdata line.txt v(clk) v(valid) v(xcolumn.line) v(xcolumn.ref) v(cmp_l)
.endc
.end
