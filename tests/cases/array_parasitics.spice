* three rows, typed in for the parasitic reader's tests
.subckt array LINE BL BLB VDD VSS IN0 IN1 IN2 INB0 INB1 INB2 WL0 WL1 WL2
X0 LINE bot0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 LINE bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X2 LINE bot2 sky130_fd_pr__cap_mim_m3_1
+ w=2 l=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C0 LINE VSS 40f
C1 VDD LINE 10fF
C2 LINE BL 0.5f
C3 IN0 LINE 2a
C4 LINE IN1 5e-18
C5 LINE INB0 3a
C6 INB2 LINE 1a
C7 LINE WL1 0.004f
C8 bot0 LINE 6a
C9 LINE bot2 2a
C10 IN1 VSS 1f
C11 LINE VSS 9.5f
.ends
