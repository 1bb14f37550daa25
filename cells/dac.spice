.subckt dac LINE REF DB6 DB5 DB4 DB3 DB2 DB1 DB0 HALFB VDD VSS

* plate inverters, widths scaled with the group's share of the line
* widest, since the 64 group takes the largest share of the line
xplate6_p plate6 DB6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow pull-down: a slower fall of the line keeps the bottom plates of driven zero-weight rows within
* 20 mV of VSS, and settling at ss keeps its margin
xplate6_n plate6 DB6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate5_p plate5 DB5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate5_n plate5 DB5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The 16 group's pmos is 5 um, a quarter of the 64 group's. At 2.5 um its plate rose with a 0.45 ns time
* constant at ss_cold, and a trial that returned it while lowering the 8 group had not settled at the strobe.
xplate4_p plate4 DB4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xplate4_n plate4 DB4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate3_p plate3 DB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xplate3_n plate3 DB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate2_p plate2 DB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xplate2_n plate2 DB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplate1_p plate1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplate1_n plate1 DB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate0_p plate0 DB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplate0_n plate0 DB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_p plate_half HALFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalf_n plate_half HALFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* groups of separate units, since copies made with m share one mismatch draw
* 64 units
xunit6_0 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_1 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_2 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_3 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_4 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_5 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_6 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_7 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_8 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_9 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_10 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_11 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_12 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_13 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_14 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_15 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_16 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_17 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_18 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_19 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_20 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_21 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_22 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_23 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_24 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_25 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_26 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_27 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_28 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_29 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_30 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_31 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_32 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_33 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_34 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_35 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_36 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_37 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_38 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_39 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_40 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_41 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_42 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_43 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_44 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_45 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_46 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_47 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_48 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_49 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_50 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_51 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_52 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_53 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_54 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_55 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_56 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_57 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_58 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_59 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_60 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_61 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_62 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6_63 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 32 units
xunit5_0 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_1 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_2 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_3 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_4 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_5 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_6 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_7 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_8 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_9 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_10 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_11 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_12 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_13 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_14 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_15 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_16 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_17 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_18 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_19 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_20 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_21 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_22 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_23 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_24 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_25 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_26 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_27 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_28 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_29 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_30 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5_31 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 16 units
xunit4_0 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_1 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_2 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_3 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_4 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_5 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_6 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_7 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_8 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_9 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_10 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_11 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_12 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_13 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_14 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4_15 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 8 units
xunit3_0 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_1 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_2 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_3 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_4 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_5 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_6 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_7 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 4 units
xunit2_0 LINE plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2_1 LINE plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2_2 LINE plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2_3 LINE plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 2 units
xunit1_0 LINE plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit1_1 LINE plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 1 unit
xunit0_0 LINE plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* half unit, a smaller side because the kit adds an edge bias to each side
xhalf LINE plate_half sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37

* reference capacitor
* 208 units, each with its strap to its own plate as drawn. 136 sit on VDD and 72 on VSS, so that a supply
* step after storage moves REF as far as the line (design review R17): REF's share on VDD matches the share
* of the line that its plates at VDD hold near balance, 127 units with their straps, with the preamplifier
* input loading both alike. Recount whenever the line's parasitic changes.
xref0 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref1 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref2 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref3 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref4 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref5 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref6 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref7 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref8 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref9 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref10 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref11 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref12 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref13 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref14 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref15 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref16 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref17 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref18 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref19 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref20 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref21 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref22 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref23 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref24 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref25 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref26 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref27 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref28 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref29 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref30 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref31 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref32 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref33 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref34 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref35 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref36 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref37 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref38 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref39 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref40 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref41 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref42 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref43 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref44 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref45 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref46 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref47 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref48 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref49 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref50 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref51 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref52 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref53 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref54 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref55 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref56 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref57 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref58 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref59 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref60 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref61 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref62 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref63 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref64 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref65 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref66 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref67 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref68 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref69 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref70 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref71 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref72 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref73 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref74 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref75 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref76 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref77 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref78 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref79 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref80 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref81 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref82 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref83 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref84 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref85 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref86 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref87 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref88 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref89 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref90 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref91 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref92 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref93 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref94 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref95 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref96 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref97 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref98 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref99 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref100 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref101 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref102 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref103 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref104 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref105 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref106 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref107 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref108 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref109 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref110 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref111 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref112 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref113 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref114 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref115 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref116 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref117 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref118 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref119 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref120 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref121 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref122 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref123 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref124 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref125 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref126 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref127 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref128 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref129 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref130 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref131 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref132 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref133 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref134 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref135 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref136 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref137 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref138 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref139 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref140 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref141 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref142 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref143 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref144 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref145 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref146 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref147 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref148 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref149 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref150 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref151 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref152 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref153 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref154 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref155 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref156 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref157 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref158 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref159 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref160 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref161 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref162 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref163 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref164 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref165 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref166 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref167 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref168 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref169 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref170 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref171 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref172 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref173 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref174 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref175 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref176 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref177 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref178 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref179 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref180 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref181 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref182 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref183 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref184 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref185 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref186 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref187 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref188 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref189 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref190 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref191 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref192 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref193 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref194 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref195 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref196 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref197 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref198 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref199 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref200 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref201 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref202 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref203 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref204 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref205 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref206 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xref207 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends dac
