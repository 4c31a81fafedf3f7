* Reduced cdac array in the form of Magic's flat extraction
* Known answers:
* side P C_P1 26.75 fF, C_P2 1.75 fF, 6 MIM units
* side N C_P1 43.0 fF, C_P2 3.0 fF, 4 MIM units
* side P C_P,LOW 9.0 fF and 1.25 fF beside C_BL; side N 0 fF and 1.0 fF
* two dummies with both plates on one net
* MIDP to TOPN 0.3 fF, the only coupling between the sides

.subckt ccswitch ON PLATE MID VDDA VSS
C0 MID VSS 99f
.ends

.subckt cdac TOPP MIDP LOWP H6P M5P L0P DP C4P
+ topn midn lown h6n m5n dn VSS
X0 TOPP H6P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X1 TOPP MIDP sky130_fd_pr__cap_mim_m3_1 l=9.017 w=9.017
X2 MIDP M5P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=2
C99 MIDP LOWP sky130_fd_pr__cap_mim_m3_1 w=8.527 l=8.527
X3 LOWP DP sky130_fd_pr__cap_mim_m3_1
+ l=7.912 w=7.912
X4 topn h6n sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X5 TOPN MIDN sky130_fd_pr__cap_mim_m3_1 l=9.017 w=9.017
X6 midn m5n sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X7 MIDN LOWN sky130_fd_pr__cap_mim_m3_1 l=8.527 w=8.527
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X9 MIDP MIDP sky130_fd_pr__cap_mim_m3_1 l=7.912 w=2
* side P parasitics
C0 TOPP MIDP 1.5f
C1 midp TOPP 0.25e-15
C2 MIDP VSUBS 20f $ **FLOATING
C3 M5P MIDP 3.5fF
C4 MIDP LOWP 1.25f
C5 a_n120_340# MIDP 500a
C6 midp C4P 0.0012p
C7 MIDP TOPN 0.3f
C8 TOPP VSUBS 30f $ **FLOATING
C9 TOPP H6P 7f
C10 LOWP VSUBS 9f
* side N parasitics
C11 TOPN MIDN 3f ; across the upper bridge
C12 MIDN VSUBS
+ 40f
C13 midn M5N 2.0f
C14 LOWN MIDN__1 1f
C15 TOPN VSUBS 25f
C16 TOPN H6N 6f
C17 MIDN MIDN 5f
Rfloat0 a_n120_340# 0 1e15
.ends
