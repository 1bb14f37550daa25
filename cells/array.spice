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
xcell1 LINE IN1 INB1 WL1 BL BLB VDD VSS bitcell
xcell2 LINE IN2 INB2 WL2 BL BLB VDD VSS bitcell
xcell3 LINE IN3 INB3 WL3 BL BLB VDD VSS bitcell
xcell4 LINE IN4 INB4 WL4 BL BLB VDD VSS bitcell
xcell5 LINE IN5 INB5 WL5 BL BLB VDD VSS bitcell
xcell6 LINE IN6 INB6 WL6 BL BLB VDD VSS bitcell
xcell7 LINE IN7 INB7 WL7 BL BLB VDD VSS bitcell
xcell8 LINE IN8 INB8 WL8 BL BLB VDD VSS bitcell
xcell9 LINE IN9 INB9 WL9 BL BLB VDD VSS bitcell
xcell10 LINE IN10 INB10 WL10 BL BLB VDD VSS bitcell
xcell11 LINE IN11 INB11 WL11 BL BLB VDD VSS bitcell
xcell12 LINE IN12 INB12 WL12 BL BLB VDD VSS bitcell
xcell13 LINE IN13 INB13 WL13 BL BLB VDD VSS bitcell
xcell14 LINE IN14 INB14 WL14 BL BLB VDD VSS bitcell
xcell15 LINE IN15 INB15 WL15 BL BLB VDD VSS bitcell
xcell16 LINE IN16 INB16 WL16 BL BLB VDD VSS bitcell
xcell17 LINE IN17 INB17 WL17 BL BLB VDD VSS bitcell
xcell18 LINE IN18 INB18 WL18 BL BLB VDD VSS bitcell
xcell19 LINE IN19 INB19 WL19 BL BLB VDD VSS bitcell
xcell20 LINE IN20 INB20 WL20 BL BLB VDD VSS bitcell
xcell21 LINE IN21 INB21 WL21 BL BLB VDD VSS bitcell
xcell22 LINE IN22 INB22 WL22 BL BLB VDD VSS bitcell
xcell23 LINE IN23 INB23 WL23 BL BLB VDD VSS bitcell
xcell24 LINE IN24 INB24 WL24 BL BLB VDD VSS bitcell
xcell25 LINE IN25 INB25 WL25 BL BLB VDD VSS bitcell
xcell26 LINE IN26 INB26 WL26 BL BLB VDD VSS bitcell
xcell27 LINE IN27 INB27 WL27 BL BLB VDD VSS bitcell
xcell28 LINE IN28 INB28 WL28 BL BLB VDD VSS bitcell
xcell29 LINE IN29 INB29 WL29 BL BLB VDD VSS bitcell
xcell30 LINE IN30 INB30 WL30 BL BLB VDD VSS bitcell
xcell31 LINE IN31 INB31 WL31 BL BLB VDD VSS bitcell
xcell32 LINE IN32 INB32 WL32 BL BLB VDD VSS bitcell
xcell33 LINE IN33 INB33 WL33 BL BLB VDD VSS bitcell
xcell34 LINE IN34 INB34 WL34 BL BLB VDD VSS bitcell
xcell35 LINE IN35 INB35 WL35 BL BLB VDD VSS bitcell
xcell36 LINE IN36 INB36 WL36 BL BLB VDD VSS bitcell
xcell37 LINE IN37 INB37 WL37 BL BLB VDD VSS bitcell
xcell38 LINE IN38 INB38 WL38 BL BLB VDD VSS bitcell
xcell39 LINE IN39 INB39 WL39 BL BLB VDD VSS bitcell
xcell40 LINE IN40 INB40 WL40 BL BLB VDD VSS bitcell
xcell41 LINE IN41 INB41 WL41 BL BLB VDD VSS bitcell
xcell42 LINE IN42 INB42 WL42 BL BLB VDD VSS bitcell
xcell43 LINE IN43 INB43 WL43 BL BLB VDD VSS bitcell
xcell44 LINE IN44 INB44 WL44 BL BLB VDD VSS bitcell
xcell45 LINE IN45 INB45 WL45 BL BLB VDD VSS bitcell
xcell46 LINE IN46 INB46 WL46 BL BLB VDD VSS bitcell
xcell47 LINE IN47 INB47 WL47 BL BLB VDD VSS bitcell
xcell48 LINE IN48 INB48 WL48 BL BLB VDD VSS bitcell
xcell49 LINE IN49 INB49 WL49 BL BLB VDD VSS bitcell
xcell50 LINE IN50 INB50 WL50 BL BLB VDD VSS bitcell
xcell51 LINE IN51 INB51 WL51 BL BLB VDD VSS bitcell
xcell52 LINE IN52 INB52 WL52 BL BLB VDD VSS bitcell
xcell53 LINE IN53 INB53 WL53 BL BLB VDD VSS bitcell
xcell54 LINE IN54 INB54 WL54 BL BLB VDD VSS bitcell
xcell55 LINE IN55 INB55 WL55 BL BLB VDD VSS bitcell
xcell56 LINE IN56 INB56 WL56 BL BLB VDD VSS bitcell
xcell57 LINE IN57 INB57 WL57 BL BLB VDD VSS bitcell
xcell58 LINE IN58 INB58 WL58 BL BLB VDD VSS bitcell
xcell59 LINE IN59 INB59 WL59 BL BLB VDD VSS bitcell
xcell60 LINE IN60 INB60 WL60 BL BLB VDD VSS bitcell
xcell61 LINE IN61 INB61 WL61 BL BLB VDD VSS bitcell
xcell62 LINE IN62 INB62 WL62 BL BLB VDD VSS bitcell
xcell63 LINE IN63 INB63 WL63 BL BLB VDD VSS bitcell

.ends array
