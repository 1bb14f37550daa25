.subckt line_switch STORE STOREB LINE REF OUTN OUTP VDD VSS

* line gate
* the pmos carries the storage level near vdd - 0.5 V and sets the on resistance
* It is 0.35 um long and wide for its on resistance at ss_cold. At 0.15 um the latch kickback that lifts OUTN above VDD made it leak about 0.7 uA
* into a line held 63 counts low at ff_hot, 4.8 counts of droop over a conversion.
xmlinep OUTN STOREB LINE VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small: the pmos carries the storage level, and both gates see equal capacitors, so their injection cancels
xmlinen OUTN STORE LINE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference gate
xmrefp OUTP STOREB REF VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrefn OUTP STORE REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends line_switch
