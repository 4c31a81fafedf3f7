* Reduced cdac array with the four H groups of each side, in the form of Magic's flat extraction
* Known answers, side P: TOP to the plates 45.6, 22.8, 11.6 and 5.7 fF (5.7 fF a unit),
* MID to the plates 0.64, 0.28, 0.22 and 0.03 fF
* Side N: TOP to the plates 45.2, 23.2, 11.4 and 5.8 fF (5.65, 5.8, 5.7 and 5.8 fF a unit), no MID

.subckt cdac TOPP MIDP LOWP H9P H8P H7P H6P TOPN MIDN LOWN H9N H8N H7N H6N VSS
X0 TOPP H9P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=8
X1 TOPP H8P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=4
X2 TOPP H7P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=2
X3 TOPP H6P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X4 TOPP MIDP sky130_fd_pr__cap_mim_m3_1 l=9.189 w=9.189
X5 TOPN H9N sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=8
X6 TOPN H8N sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=4
X7 TOPN H7N sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912 m=2
X8 TOPN H6N sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
* side P, TOP split over two capacitors for bit 9
C0 TOPP H9P 40f
C1 H9P TOPP 5.6f
C2 TOPP H8P 22.8f
C3 H7P TOPP 11.6f
C4 TOPP H6P 5.7f
C5 MIDP H9P 0.64f
C6 H8P MIDP 0.28f
C7 MIDP H7P 0.22f
C8 MIDP H6P 0.03f
C9 H9P VSS 20f
C10 TOPP MIDP 11.8f
* side N
C11 TOPN H9N 45.2f
C12 TOPN H8N 23.2f
C13 TOPN H7N 11.4f
C14 TOPN H6N 5.8f
C15 TOPN H9P 1f
.ends
