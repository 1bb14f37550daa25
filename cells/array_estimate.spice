.subckt array LINE BL BLB VDD VSS
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ IN16 IN17 IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31
+ IN32 IN33 IN34 IN35 IN36 IN37 IN38 IN39 IN40 IN41 IN42 IN43 IN44 IN45 IN46 IN47
+ IN48 IN49 IN50 IN51 IN52 IN53 IN54 IN55 IN56 IN57 IN58 IN59 IN60 IN61 IN62 IN63
+ INB0 INB1 INB2 INB3 INB4 INB5 INB6 INB7 INB8 INB9 INB10 INB11 INB12 INB13 INB14 INB15
+ INB16 INB17 INB18 INB19 INB20 INB21 INB22 INB23 INB24 INB25 INB26 INB27 INB28 INB29 INB30 INB31
+ INB32 INB33 INB34 INB35 INB36 INB37 INB38 INB39 INB40 INB41 INB42 INB43 INB44 INB45 INB46 INB47
+ INB48 INB49 INB50 INB51 INB52 INB53 INB54 INB55 INB56 INB57 INB58 INB59 INB60 INB61 INB62 INB63
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47
+ WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63

* cells, row 0 nearest the converter
xcell0 LINE IN0 INB0 WL0 BL BLB VDD VSS bitcell
xcell1 line1 IN1 INB1 WL1 BL BLB VDD VSS bitcell
xcell2 line2 IN2 INB2 WL2 BL BLB VDD VSS bitcell
xcell3 line3 IN3 INB3 WL3 BL BLB VDD VSS bitcell
xcell4 line4 IN4 INB4 WL4 BL BLB VDD VSS bitcell
xcell5 line5 IN5 INB5 WL5 BL BLB VDD VSS bitcell
xcell6 line6 IN6 INB6 WL6 BL BLB VDD VSS bitcell
xcell7 line7 IN7 INB7 WL7 BL BLB VDD VSS bitcell
xcell8 line8 IN8 INB8 WL8 BL BLB VDD VSS bitcell
xcell9 line9 IN9 INB9 WL9 BL BLB VDD VSS bitcell
xcell10 line10 IN10 INB10 WL10 BL BLB VDD VSS bitcell
xcell11 line11 IN11 INB11 WL11 BL BLB VDD VSS bitcell
xcell12 line12 IN12 INB12 WL12 BL BLB VDD VSS bitcell
xcell13 line13 IN13 INB13 WL13 BL BLB VDD VSS bitcell
xcell14 line14 IN14 INB14 WL14 BL BLB VDD VSS bitcell
xcell15 line15 IN15 INB15 WL15 BL BLB VDD VSS bitcell
xcell16 line16 IN16 INB16 WL16 bl1 blb1 VDD VSS bitcell
xcell17 line17 IN17 INB17 WL17 bl1 blb1 VDD VSS bitcell
xcell18 line18 IN18 INB18 WL18 bl1 blb1 VDD VSS bitcell
xcell19 line19 IN19 INB19 WL19 bl1 blb1 VDD VSS bitcell
xcell20 line20 IN20 INB20 WL20 bl1 blb1 VDD VSS bitcell
xcell21 line21 IN21 INB21 WL21 bl1 blb1 VDD VSS bitcell
xcell22 line22 IN22 INB22 WL22 bl1 blb1 VDD VSS bitcell
xcell23 line23 IN23 INB23 WL23 bl1 blb1 VDD VSS bitcell
xcell24 line24 IN24 INB24 WL24 bl1 blb1 VDD VSS bitcell
xcell25 line25 IN25 INB25 WL25 bl1 blb1 VDD VSS bitcell
xcell26 line26 IN26 INB26 WL26 bl1 blb1 VDD VSS bitcell
xcell27 line27 IN27 INB27 WL27 bl1 blb1 VDD VSS bitcell
xcell28 line28 IN28 INB28 WL28 bl1 blb1 VDD VSS bitcell
xcell29 line29 IN29 INB29 WL29 bl1 blb1 VDD VSS bitcell
xcell30 line30 IN30 INB30 WL30 bl1 blb1 VDD VSS bitcell
xcell31 line31 IN31 INB31 WL31 bl1 blb1 VDD VSS bitcell
xcell32 line32 IN32 INB32 WL32 bl2 blb2 VDD VSS bitcell
xcell33 line33 IN33 INB33 WL33 bl2 blb2 VDD VSS bitcell
xcell34 line34 IN34 INB34 WL34 bl2 blb2 VDD VSS bitcell
xcell35 line35 IN35 INB35 WL35 bl2 blb2 VDD VSS bitcell
xcell36 line36 IN36 INB36 WL36 bl2 blb2 VDD VSS bitcell
xcell37 line37 IN37 INB37 WL37 bl2 blb2 VDD VSS bitcell
xcell38 line38 IN38 INB38 WL38 bl2 blb2 VDD VSS bitcell
xcell39 line39 IN39 INB39 WL39 bl2 blb2 VDD VSS bitcell
xcell40 line40 IN40 INB40 WL40 bl2 blb2 VDD VSS bitcell
xcell41 line41 IN41 INB41 WL41 bl2 blb2 VDD VSS bitcell
xcell42 line42 IN42 INB42 WL42 bl2 blb2 VDD VSS bitcell
xcell43 line43 IN43 INB43 WL43 bl2 blb2 VDD VSS bitcell
xcell44 line44 IN44 INB44 WL44 bl2 blb2 VDD VSS bitcell
xcell45 line45 IN45 INB45 WL45 bl2 blb2 VDD VSS bitcell
xcell46 line46 IN46 INB46 WL46 bl2 blb2 VDD VSS bitcell
xcell47 line47 IN47 INB47 WL47 bl2 blb2 VDD VSS bitcell
xcell48 line48 IN48 INB48 WL48 bl3 blb3 VDD VSS bitcell
xcell49 line49 IN49 INB49 WL49 bl3 blb3 VDD VSS bitcell
xcell50 line50 IN50 INB50 WL50 bl3 blb3 VDD VSS bitcell
xcell51 line51 IN51 INB51 WL51 bl3 blb3 VDD VSS bitcell
xcell52 line52 IN52 INB52 WL52 bl3 blb3 VDD VSS bitcell
xcell53 line53 IN53 INB53 WL53 bl3 blb3 VDD VSS bitcell
xcell54 line54 IN54 INB54 WL54 bl3 blb3 VDD VSS bitcell
xcell55 line55 IN55 INB55 WL55 bl3 blb3 VDD VSS bitcell
xcell56 line56 IN56 INB56 WL56 bl3 blb3 VDD VSS bitcell
xcell57 line57 IN57 INB57 WL57 bl3 blb3 VDD VSS bitcell
xcell58 line58 IN58 INB58 WL58 bl3 blb3 VDD VSS bitcell
xcell59 line59 IN59 INB59 WL59 bl3 blb3 VDD VSS bitcell
xcell60 line60 IN60 INB60 WL60 bl3 blb3 VDD VSS bitcell
xcell61 line61 IN61 INB61 WL61 bl3 blb3 VDD VSS bitcell
xcell62 line62 IN62 INB62 WL62 bl3 blb3 VDD VSS bitcell
xcell63 line63 IN63 INB63 WL63 bl3 blb3 VDD VSS bitcell

* line wire, metal 4 over a 3 um row pitch
rline1 LINE line1 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline2 line1 line2 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline3 line2 line3 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline4 line3 line4 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline5 line4 line5 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline6 line5 line6 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline7 line6 line7 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline8 line7 line8 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline9 line8 line9 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline10 line9 line10 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline11 line10 line11 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline12 line11 line12 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline13 line12 line13 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline14 line13 line14 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline15 line14 line15 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline16 line15 line16 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline17 line16 line17 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline18 line17 line18 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline19 line18 line19 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline20 line19 line20 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline21 line20 line21 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline22 line21 line22 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline23 line22 line23 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline24 line23 line24 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline25 line24 line25 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline26 line25 line26 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline27 line26 line27 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline28 line27 line28 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline29 line28 line29 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline30 line29 line30 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline31 line30 line31 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline32 line31 line32 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline33 line32 line33 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline34 line33 line34 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline35 line34 line35 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline36 line35 line36 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline37 line36 line37 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline38 line37 line38 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline39 line38 line39 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline40 line39 line40 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline41 line40 line41 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline42 line41 line42 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline43 line42 line43 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline44 line43 line44 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline45 line44 line45 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline46 line45 line46 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline47 line46 line47 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline48 line47 line48 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline49 line48 line49 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline50 line49 line50 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline51 line50 line51 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline52 line51 line52 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline53 line52 line53 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline54 line53 line54 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline55 line54 line55 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline56 line55 line56 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline57 line56 line57 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline58 line57 line58 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline59 line58 line59 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline60 line59 line60 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline61 line60 line61 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline62 line61 line62 sky130_fd_pr__res_generic_m4 w=0.4 l=3
rline63 line62 line63 sky130_fd_pr__res_generic_m4 w=0.4 l=3

* line wiring estimate, 1.5 fF a row for the wire and the top plate fringe
* keep the sum near 10 Cu, since the line's whole parasitic is budgeted at 25 Cu
cline0 LINE VSS 1.5f
cline1 line1 VSS 1.5f
cline2 line2 VSS 1.5f
cline3 line3 VSS 1.5f
cline4 line4 VSS 1.5f
cline5 line5 VSS 1.5f
cline6 line6 VSS 1.5f
cline7 line7 VSS 1.5f
cline8 line8 VSS 1.5f
cline9 line9 VSS 1.5f
cline10 line10 VSS 1.5f
cline11 line11 VSS 1.5f
cline12 line12 VSS 1.5f
cline13 line13 VSS 1.5f
cline14 line14 VSS 1.5f
cline15 line15 VSS 1.5f
cline16 line16 VSS 1.5f
cline17 line17 VSS 1.5f
cline18 line18 VSS 1.5f
cline19 line19 VSS 1.5f
cline20 line20 VSS 1.5f
cline21 line21 VSS 1.5f
cline22 line22 VSS 1.5f
cline23 line23 VSS 1.5f
cline24 line24 VSS 1.5f
cline25 line25 VSS 1.5f
cline26 line26 VSS 1.5f
cline27 line27 VSS 1.5f
cline28 line28 VSS 1.5f
cline29 line29 VSS 1.5f
cline30 line30 VSS 1.5f
cline31 line31 VSS 1.5f
cline32 line32 VSS 1.5f
cline33 line33 VSS 1.5f
cline34 line34 VSS 1.5f
cline35 line35 VSS 1.5f
cline36 line36 VSS 1.5f
cline37 line37 VSS 1.5f
cline38 line38 VSS 1.5f
cline39 line39 VSS 1.5f
cline40 line40 VSS 1.5f
cline41 line41 VSS 1.5f
cline42 line42 VSS 1.5f
cline43 line43 VSS 1.5f
cline44 line44 VSS 1.5f
cline45 line45 VSS 1.5f
cline46 line46 VSS 1.5f
cline47 line47 VSS 1.5f
cline48 line48 VSS 1.5f
cline49 line49 VSS 1.5f
cline50 line50 VSS 1.5f
cline51 line51 VSS 1.5f
cline52 line52 VSS 1.5f
cline53 line53 VSS 1.5f
cline54 line54 VSS 1.5f
cline55 line55 VSS 1.5f
cline56 line56 VSS 1.5f
cline57 line57 VSS 1.5f
cline58 line58 VSS 1.5f
cline59 line59 VSS 1.5f
cline60 line60 VSS 1.5f
cline61 line61 VSS 1.5f
cline62 line62 VSS 1.5f
cline63 line63 VSS 1.5f

* bit line wires, metal 2 in four segments of 16 rows
rbl1 BL bl1 sky130_fd_pr__res_generic_m2 w=0.14 l=48
rblb1 BLB blb1 sky130_fd_pr__res_generic_m2 w=0.14 l=48
rbl2 bl1 bl2 sky130_fd_pr__res_generic_m2 w=0.14 l=48
rblb2 blb1 blb2 sky130_fd_pr__res_generic_m2 w=0.14 l=48
rbl3 bl2 bl3 sky130_fd_pr__res_generic_m2 w=0.14 l=48
rblb3 blb2 blb3 sky130_fd_pr__res_generic_m2 w=0.14 l=48

* bit line wiring estimate, 10 fF a segment
cbl0 BL VSS 10f
cblb0 BLB VSS 10f
cbl1 bl1 VSS 10f
cblb1 blb1 VSS 10f
cbl2 bl2 VSS 10f
cblb2 blb2 VSS 10f
cbl3 bl3 VSS 10f
cblb3 blb3 VSS 10f

.ends array
