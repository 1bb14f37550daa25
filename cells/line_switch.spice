.subckt line_switch STORE STOREB LINE REF OUTN OUTP VDD VSS

* line gate
* pmos carries the storage level near vdd - 0.45 V, so it sets the on resistance
xmlinep OUTN STOREB LINE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small nmos only to balance the injection of the pmos
xmlinen OUTN STORE LINE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference gate
xmrefp OUTP STOREB REF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrefn OUTP STORE REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends line_switch
