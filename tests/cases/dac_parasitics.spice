* a dac of one unit a group and three REF units, typed in for the parasitic reader's tests
.subckt other LINE plate6
C0 LINE plate6 9f
.ends
.subckt dac LINE REF DB6 DB5 DB4 DB3 DB2 DB1 DB0 HALFB VDD VSS
X0 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 LINE plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X2 LINE plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X3 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X4 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X5 LINE plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X6 LINE plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X7 LINE plate0 sky130_fd_pr__cap_mim_m3_1
+ w=2 l=2
X8 LINE plate_half sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
X9 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X10 REF VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X11 REF VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C0 LINE plate6 0.68f
C1 plate5 LINE 0.34f
C2 LINE plate4 340a
C3 LINE plate3 0.34fF
C4 LINE plate2 0.35f
C5 LINE plate1 0.30f
C6 LINE plate0 0.34f
C7 LINE plate_half 0.25f
C8 REF VDD 0.7f
C9 VSS REF 0.3f
C10 LINE VSS 20f
C11 VDD LINE 5f
C12 LINE REF 1.5f
C13 plate6 VSS 30f
.ends
