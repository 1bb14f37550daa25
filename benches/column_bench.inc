* column with its sequencer, supplies, clock and reset
* solver
* KLU factors the column's matrix about five times faster than the default solver, and bypass skips
* transistors whose terminal voltages moved by less than the tolerances. Together they move the line at
* a strobe by under 0.2 mV.
.option klu bypass=1
.param period={1u/clock_mhz} edge=100p t0=2n

* supplies
* the analog blocks, the row drivers and the kit buffers that drive them have their own source, whose charge
* is the conversion energy
vanalog vdd_analog 0 {vdd}
vdigital vdd_digital 0 {vdd}

* clock and reset through their source impedance
vclock clock_source 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 100
vreset rst_n_source 0 pwl(0 0 {t0+1.5*period} 0 {t0+1.5*period+edge} {vdd})
rreset rst_n_source rst_n 1k

.include sequencer.inc

xcolumn vdd_analog vdd_digital 0 clk we d store_l en_l half_l strobe_en_l win_l
+ dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l cmp_l
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ x16 x17 x18 x19 x20 x21 x22 x23 x24 x25 x26 x27 x28 x29 x30 x31
+ x32 x33 x34 x35 x36 x37 x38 x39 x40 x41 x42 x43 x44 x45 x46 x47
+ x48 x49 x50 x51 x52 x53 x54 x55 x56 x57 x58 x59 x60 x61 x62 x63
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wsel16 wsel17 wsel18 wsel19 wsel20 wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ wsel32 wsel33 wsel34 wsel35 wsel36 wsel37 wsel38 wsel39 wsel40 wsel41 wsel42 wsel43 wsel44 wsel45 wsel46 wsel47
+ wsel48 wsel49 wsel50 wsel51 wsel52 wsel53 wsel54 wsel55 wsel56 wsel57 wsel58 wsel59 wsel60 wsel61 wsel62 wsel63
+ column
.include ../cells/array.spice
.include ../cells/bitcell.spice
.include ../cells/column.spice
