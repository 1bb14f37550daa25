.subckt column VDD VDDD VSS CLK WE D STORE_L EN_L HALF_L STROBE_EN_L WIN_L
+ DAC6_L DAC5_L DAC4_L DAC3_L DAC2_L DAC1_L DAC0_L CMP_L
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ X16 X17 X18 X19 X20 X21 X22 X23 X24 X25 X26 X27 X28 X29 X30 X31
+ X32 X33 X34 X35 X36 X37 X38 X39 X40 X41 X42 X43 X44 X45 X46 X47
+ X48 X49 X50 X51 X52 X53 X54 X55 X56 X57 X58 X59 X60 X61 X62 X63
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ WSEL16 WSEL17 WSEL18 WSEL19 WSEL20 WSEL21 WSEL22 WSEL23 WSEL24 WSEL25 WSEL26 WSEL27 WSEL28 WSEL29 WSEL30 WSEL31
+ WSEL32 WSEL33 WSEL34 WSEL35 WSEL36 WSEL37 WSEL38 WSEL39 WSEL40 WSEL41 WSEL42 WSEL43 WSEL44 WSEL45 WSEL46 WSEL47
+ WSEL48 WSEL49 WSEL50 WSEL51 WSEL52 WSEL53 WSEL54 WSEL55 WSEL56 WSEL57 WSEL58 WSEL59 WSEL60 WSEL61 WSEL62 WSEL63

* sequencer outputs to the analog blocks
* These kit cells are on VDD, so that the conversion energy, the charge of VDD, counts them. Only the write
* path is on VDDD.
xstore STORE_L VSS VSS VDD VDD store sky130_fd_sc_hd__buf_2
xstoreb store VSS VSS VDD VDD storeb sky130_fd_sc_hd__inv_2
* EN fans out to 64 row drivers along the column
xenable EN_L VSS VSS VDD VDD en sky130_fd_sc_hd__buf_4
xhalf HALF_L VSS VSS VDD VDD halfb sky130_fd_sc_hd__inv_1
* the 64 and 32 groups have the widest plate inverters
xdac6 DAC6_L VSS VSS VDD VDD db6 sky130_fd_sc_hd__inv_4
xdac5 DAC5_L VSS VSS VDD VDD db5 sky130_fd_sc_hd__inv_4
xdac4 DAC4_L VSS VSS VDD VDD db4 sky130_fd_sc_hd__inv_2
xdac3 DAC3_L VSS VSS VDD VDD db3 sky130_fd_sc_hd__inv_2
xdac2 DAC2_L VSS VSS VDD VDD db2 sky130_fd_sc_hd__inv_2
xdac1 DAC1_L VSS VSS VDD VDD db1 sky130_fd_sc_hd__inv_2
xdac0 DAC0_L VSS VSS VDD VDD db0 sky130_fd_sc_hd__inv_2

* decision enable
xstrobe_enable STROBE_EN_L VSS VSS VDD VDD strobe_en sky130_fd_sc_hd__buf_1
xdecision cmp VSS VSS VDD VDD CMP_L sky130_fd_sc_hd__buf_2

* write path on VDDD
* a write needs WE and the sequencer's window, gated once for the rows and the bit line drivers
xwrite_enable WE WIN_L VSS VSS VDDD VDDD write sky130_fd_sc_hd__and2_4
* the write driver's data gates are about 75 fF
xdata D VSS VSS VDDD VDDD data sky130_fd_sc_hd__buf_4

* row drivers
xrow0 X0 en WSEL0 write in0 inb0 wl0 VDD VSS row_driver
xrow1 X1 en WSEL1 write in1 inb1 wl1 VDD VSS row_driver
xrow2 X2 en WSEL2 write in2 inb2 wl2 VDD VSS row_driver
xrow3 X3 en WSEL3 write in3 inb3 wl3 VDD VSS row_driver
xrow4 X4 en WSEL4 write in4 inb4 wl4 VDD VSS row_driver
xrow5 X5 en WSEL5 write in5 inb5 wl5 VDD VSS row_driver
xrow6 X6 en WSEL6 write in6 inb6 wl6 VDD VSS row_driver
xrow7 X7 en WSEL7 write in7 inb7 wl7 VDD VSS row_driver
xrow8 X8 en WSEL8 write in8 inb8 wl8 VDD VSS row_driver
xrow9 X9 en WSEL9 write in9 inb9 wl9 VDD VSS row_driver
xrow10 X10 en WSEL10 write in10 inb10 wl10 VDD VSS row_driver
xrow11 X11 en WSEL11 write in11 inb11 wl11 VDD VSS row_driver
xrow12 X12 en WSEL12 write in12 inb12 wl12 VDD VSS row_driver
xrow13 X13 en WSEL13 write in13 inb13 wl13 VDD VSS row_driver
xrow14 X14 en WSEL14 write in14 inb14 wl14 VDD VSS row_driver
xrow15 X15 en WSEL15 write in15 inb15 wl15 VDD VSS row_driver
xrow16 X16 en WSEL16 write in16 inb16 wl16 VDD VSS row_driver
xrow17 X17 en WSEL17 write in17 inb17 wl17 VDD VSS row_driver
xrow18 X18 en WSEL18 write in18 inb18 wl18 VDD VSS row_driver
xrow19 X19 en WSEL19 write in19 inb19 wl19 VDD VSS row_driver
xrow20 X20 en WSEL20 write in20 inb20 wl20 VDD VSS row_driver
xrow21 X21 en WSEL21 write in21 inb21 wl21 VDD VSS row_driver
xrow22 X22 en WSEL22 write in22 inb22 wl22 VDD VSS row_driver
xrow23 X23 en WSEL23 write in23 inb23 wl23 VDD VSS row_driver
xrow24 X24 en WSEL24 write in24 inb24 wl24 VDD VSS row_driver
xrow25 X25 en WSEL25 write in25 inb25 wl25 VDD VSS row_driver
xrow26 X26 en WSEL26 write in26 inb26 wl26 VDD VSS row_driver
xrow27 X27 en WSEL27 write in27 inb27 wl27 VDD VSS row_driver
xrow28 X28 en WSEL28 write in28 inb28 wl28 VDD VSS row_driver
xrow29 X29 en WSEL29 write in29 inb29 wl29 VDD VSS row_driver
xrow30 X30 en WSEL30 write in30 inb30 wl30 VDD VSS row_driver
xrow31 X31 en WSEL31 write in31 inb31 wl31 VDD VSS row_driver
xrow32 X32 en WSEL32 write in32 inb32 wl32 VDD VSS row_driver
xrow33 X33 en WSEL33 write in33 inb33 wl33 VDD VSS row_driver
xrow34 X34 en WSEL34 write in34 inb34 wl34 VDD VSS row_driver
xrow35 X35 en WSEL35 write in35 inb35 wl35 VDD VSS row_driver
xrow36 X36 en WSEL36 write in36 inb36 wl36 VDD VSS row_driver
xrow37 X37 en WSEL37 write in37 inb37 wl37 VDD VSS row_driver
xrow38 X38 en WSEL38 write in38 inb38 wl38 VDD VSS row_driver
xrow39 X39 en WSEL39 write in39 inb39 wl39 VDD VSS row_driver
xrow40 X40 en WSEL40 write in40 inb40 wl40 VDD VSS row_driver
xrow41 X41 en WSEL41 write in41 inb41 wl41 VDD VSS row_driver
xrow42 X42 en WSEL42 write in42 inb42 wl42 VDD VSS row_driver
xrow43 X43 en WSEL43 write in43 inb43 wl43 VDD VSS row_driver
xrow44 X44 en WSEL44 write in44 inb44 wl44 VDD VSS row_driver
xrow45 X45 en WSEL45 write in45 inb45 wl45 VDD VSS row_driver
xrow46 X46 en WSEL46 write in46 inb46 wl46 VDD VSS row_driver
xrow47 X47 en WSEL47 write in47 inb47 wl47 VDD VSS row_driver
xrow48 X48 en WSEL48 write in48 inb48 wl48 VDD VSS row_driver
xrow49 X49 en WSEL49 write in49 inb49 wl49 VDD VSS row_driver
xrow50 X50 en WSEL50 write in50 inb50 wl50 VDD VSS row_driver
xrow51 X51 en WSEL51 write in51 inb51 wl51 VDD VSS row_driver
xrow52 X52 en WSEL52 write in52 inb52 wl52 VDD VSS row_driver
xrow53 X53 en WSEL53 write in53 inb53 wl53 VDD VSS row_driver
xrow54 X54 en WSEL54 write in54 inb54 wl54 VDD VSS row_driver
xrow55 X55 en WSEL55 write in55 inb55 wl55 VDD VSS row_driver
xrow56 X56 en WSEL56 write in56 inb56 wl56 VDD VSS row_driver
xrow57 X57 en WSEL57 write in57 inb57 wl57 VDD VSS row_driver
xrow58 X58 en WSEL58 write in58 inb58 wl58 VDD VSS row_driver
xrow59 X59 en WSEL59 write in59 inb59 wl59 VDD VSS row_driver
xrow60 X60 en WSEL60 write in60 inb60 wl60 VDD VSS row_driver
xrow61 X61 en WSEL61 write in61 inb61 wl61 VDD VSS row_driver
xrow62 X62 en WSEL62 write in62 inb62 wl62 VDD VSS row_driver
xrow63 X63 en WSEL63 write in63 inb63 wl63 VDD VSS row_driver

* array and converter
xwrite_driver data write bl blb VDDD VSS write_driver
xarray line bl blb VDD VSS
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ inb0 inb1 inb2 inb3 inb4 inb5 inb6 inb7 inb8 inb9 inb10 inb11 inb12 inb13 inb14 inb15
+ inb16 inb17 inb18 inb19 inb20 inb21 inb22 inb23 inb24 inb25 inb26 inb27 inb28 inb29 inb30 inb31
+ inb32 inb33 inb34 inb35 inb36 inb37 inb38 inb39 inb40 inb41 inb42 inb43 inb44 inb45 inb46 inb47
+ inb48 inb49 inb50 inb51 inb52 inb53 inb54 inb55 inb56 inb57 inb58 inb59 inb60 inb61 inb62 inb63
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
+ wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ array
xdac line ref db6 db5 db4 db3 db2 db1 db0 halfb VDD VSS dac
xswitch store storeb line ref outn outp VDD VSS line_switch
xcomparator line ref outp outn CLK strobe_en cmp VDD VSS comparator
.ends column
