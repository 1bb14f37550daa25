pattern set on the whole column
.option num_threads=1

.include column_bench.inc
.include pattern_rows.inc

* writes, with a write request and D toggling during the first conversion
* WE raised in phase 7 of a conversion must change nothing, because WIN gates the word and bit lines
vwe we_source 0 pwl(0 {vdd} {t0+9.25*period} {vdd} {t0+9.25*period+edge} 0 {t0+20.25*period} 0
+ {t0+20.25*period+edge} {vdd} {t0+32.25*period} {vdd} {t0+32.25*period+edge} 0)
rwe we_source we 200
vd d_source 0 pwl(0 0 {t0+6.75*period} 0 {t0+6.75*period+edge} {vdd} {t0+13.5*period} {vdd} {t0+13.5*period+edge} 0
+ {t0+21.25*period} 0 {t0+21.25*period+edge} {vdd} {t0+22.25*period} {vdd} {t0+22.25*period+edge} 0
+ {t0+23.25*period} 0 {t0+23.25*period+edge} {vdd} {t0+24.25*period} {vdd} {t0+24.25*period+edge} 0
+ {t0+31*period} 0 {t0+31*period+edge} {vdd})
rd d_source d 200

.save v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(store_l)
.save v(xcolumn.xarray.xcell1_bot) v(xcolumn.xarray.xcell62_bot)
* line, reference and decisions for the datasheet's conversion plot
.save v(xcolumn.line) v(xcolumn.ref) v(cmp_l)

* times for the control section, which reads no parameters
.csparam stop_time={t0+48.5*period}
.csparam search_start={t0+38*period}
.csparam search_end={t0+46*period}

.control
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time 0 $&max_step
* lowest and highest bottom plate of two zero-weight rows during the search, judged for patterns 1, 2 and 6
meas tran bottom1 min v(xcolumn.xarray.xcell1_bot) from=$&search_start to=$&search_end
meas tran bottom62 min v(xcolumn.xarray.xcell62_bot) from=$&search_start to=$&search_end
meas tran top1 max v(xcolumn.xarray.xcell1_bot) from=$&search_start to=$&search_end
meas tran top62 max v(xcolumn.xarray.xcell62_bot) from=$&search_start to=$&search_end
let lowest = bottom1*1000
if bottom62 lt bottom1
  let lowest = bottom62*1000
end
let highest = top1*1000
if top62 gt top1
  let highest = top62*1000
end
echo "lowest_bottom_mv = $&lowest"
echo "highest_bottom_mv = $&highest"
wrdata codes.txt v(clk) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(store_l)
wrdata line.txt v(clk) v(store_l) v(xcolumn.line) v(xcolumn.ref) v(cmp_l)
.endc
.end
