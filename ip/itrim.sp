* ---------------------------------------------------------------------------
* itrim.sp  current trim, 6-bit, coarse mirror and fine divider
* ---------------------------------------------------------------------------
.subckt itrim VDD VSS PI PC X S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 SUM

* Output device of the V-to-I
* Nine PMOS units carry the V-to-I's current into X, so one unit on PI
* carries u = I/9 wherever it sits. Every PI device below is this unit,
* because a wider device or one of several fingers runs at another
* current density (w=1 against w=32 differs by a factor of 3.9).
xmp1   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp7   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp9   DMP  PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fixed part, 15 u into SUM
xfix1  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix2  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix3  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix4  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix5  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix6  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix7  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix8  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix9  DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix10 DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix11 DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix12 DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix13 DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix14 DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfix15 DFIX PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Coarse bits 3 to 5, 1, 2 and 4 u, steered into SUM or dumped
* PMOS switches, each in its own n-well on its group's node. SUM sits near
* 1 V, where an NMOS switch gated from VH passed a third of a unit at tt.
xc3a   D3   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4a   D4   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4b   D4   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5a   D5   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5b   D5   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5c   D5   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5d   D5   PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3   SUM  SB3 C3 C3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3  VSS  S3  C3 C3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4   SUM  SB4 C4 C4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4  VSS  S4  C4 C4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon5   SUM  SB5 C5 C5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5  VSS  S5  C5 C5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fine divider
* One unit into eight NMOS units makes u/8. Groups of 1, 2 and 4 of them
* take their current out of SUM while their bit is low, so SUM =
* (8 x 15 - 7 + n) u/8 = (113 + n) u/8 for the binary word n.
xfeed  DFEED PI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd1   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd2   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd3   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd4   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd5   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd6   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd7   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd8   FINE FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0a   F0   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1a   F1   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1b   F1   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2a   F2   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2b   F2   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2c   F2   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2d   F2   FINE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon0   SUM  SB0 F0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0  VDD  S0  F0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1   SUM  SB1 F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1  VDD  S1  F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2   SUM  SB2 F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2  VDD  S2  F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascodes on PC
* Every unit's drain sits one cascode Vsg above PC, so X at VBG and SUM near
* 1 V see the same unit current. Uncascoded, the units' 1.8 %/V output
* conductance made the ratio 0.8 % off. Each cascode runs at 2 um a unit.
xkmp   X    PC DMP   VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=1 ad=5.22 as=5.22 pd=36.6 ps=36.6
xkfix  SUM  PC DFIX  VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7  as=8.7  pd=60.6 ps=60.6
xk3    C3   PC D3    VDD sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk4    C4   PC D4    VDD sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk5    C5   PC D5    VDD sky130_fd_pr__pfet_g5v0d10v5 w=8  l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xkfeed FINE PC DFEED VDD sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends itrim
