.subckt comparator INP INN OUTP OUTN CLOCK ENABLE CMP VDD VSS

* decision timing
* The preamplifier outputs are shorted while CLOCK is high, so that each trial starts from equal outputs
* whatever the last residue was, and the DAC settles meanwhile. The latch strobe follows the CLOCK fall
* through a kit delay gate, which gives the released preamplifier time to build up the new residue. The
* gate is a dlygate4sd3, whose delay hardly moves over the corners (0.28 ns at ss_cold and at ff_hot), so
* that the build-up is not cut short at the fast corners, where it divides the latch offset.
xenable ENABLE VSS VSS VDD VDD enableb sky130_fd_sc_hd__inv_1
* The delay gate sees CLOCK only while ENABLE is high and is held high otherwise, so that it does not
* switch in the storage and write cycles. Gated ahead of the delay gate, ENABLE rising while CLOCK is high
* cannot pass a short strobe.
xclock_gate CLOCK ENABLE VSS VSS VDD VDD clock_gated sky130_fd_sc_hd__nand2b_1
xclock_late clock_gated VSS VSS VDD VDD clock_late sky130_fd_sc_hd__dlygate4sd3_1
xstrobe clock_late enableb VSS VSS VDD VDD STROBE sky130_fd_sc_hd__nor2_2
xequalise CLOCK ENABLE VSS VSS VDD VDD equaliseb sky130_fd_sc_hd__nand2_1

* tail bias
* about 5 uA at tt, the share of the bias branch in the energy budget
xrbias VDD nbias VSS sky130_fd_pr__res_high_po w=0.35 l=240
* long channel so the mirror holds its ratio over vds
xmbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fifteen units of the bias device, about 75 uA at tt
* Above the 60 uA of the first budget: at 60 uA the preamplifier had not recovered from the bit 6 trial
* when the bit 5 strobe came at ss_cold, and the count of 27 read 33.
xmtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* preamplifier pair
* weak inversion gives gm/Id near 21, and length 0.5 keeps ro well above the load
* eight fingers of 5 um each, drains shared
xminp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=7.25 pd=42.32 ps=52.9
xminn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=7.25 pd=42.32 ps=52.9

* preamplifier loads
* about 13.3 kOhm, a 0.5 V drop at 37 uA
xrloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=40
xrloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=40

* output equaliser
* a few kOhm against the 13.3 kOhm loads, and narrow, so that it adds little to the output nodes
xmequalise OUTP equaliseb OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm latch
xmlatchtail latchtail STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input area sets most of the latch offset, which the preamplifier gain divides
xmlatchp diffs OUTP latchtail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatchn diffr OUTN latchtail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* length 0.3 for matching; at 0.5 regeneration slowed until both outputs dipped past the buffer threshold
xmcrossns sets resets diffs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrossnr resets sets diffr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrossps sets resets VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrosspr resets sets VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch reset
xmresets sets STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetr resets STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetds diffs STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetdr diffr STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* two equal inverters on each latch output, so the state of the sr latch loads neither side
* the first pair switches low, so the shared dip of both outputs before regeneration fires neither
xmbufferps1 setbar sets VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbufferns1 setbar sets VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufferpr1 resetbar resets VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbuffernr1 resetbar resets VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufferps2 setlow setbar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufferns2 setlow setbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbufferpr2 resetlow resetbar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuffernr2 resetlow resetbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nand sr latch
xmsetp1 CMP setlow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetp2 CMP held VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn1 CMP setlow setstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn2 setstack held VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetp1 held resetlow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetp2 held CMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn1 held resetlow resetstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn2 resetstack CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
