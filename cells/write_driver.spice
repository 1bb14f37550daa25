.subckt write_driver D WRITE BL BLB VDD VSS

* data inverter, drives the wide data gates of the bl side
xdata_p DB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdata_n DB D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bl nand2
* the data pmos holds the high bit line up against the read current of every selected cell that
* still stores the old value. If that line collapses, no cell flips.
xbl_p1 BL WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl_p2 BL DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the stack pulls the low bit line against the pull-ups of every selected cell, so wide fingers
xbl_n1 BL WRITE bl1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbl_n2 bl1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* blb nand2
xblb_p1 BLB WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblb_p2 BLB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblb_n1 BLB WRITE blb1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xblb_n2 blb1 D VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends write_driver
