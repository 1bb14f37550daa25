.subckt comparator INP INN OUTP OUTN STROBE CMP VDD VSS

* tail bias
xrbias VDD nbias VSS sky130_fd_pr__res_high_po w=0.35 l=240
* about 5 uA at tt, the bias branch share of the energy
xmbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long unit for mirror accuracy
xmtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* twelve units, 60 uA at tt

* preamplifier pair
xminp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* weak inversion for gm/Id near 22, so a gain near 10 from a 0.45 V drop
xminn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* preamplifier loads
xrloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=50
* 15 kOhm, 0.45 V at 30 uA
xrloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=50

* strongarm latch
xmlatchtail latchtail STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatchp diffs OUTP latchtail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* area for a latch offset under 5 mV
xmlatchn diffr OUTN latchtail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrossns sets resets diffs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrossnr resets sets diffr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrossps sets resets VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrosspr resets sets VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch reset
xmresets sets STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetr resets STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetds diffs STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetdr diffr STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch
xmsetp1 CMP sets VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetp2 CMP held VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn1 CMP sets setstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn2 setstack held VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetp1 held resets VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetp2 held CMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn1 held resets resetstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn2 resetstack CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
