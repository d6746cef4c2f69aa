* ---------------------------------------------------------------------------
* startup.sp  Start-up for the bias and the reference core
* ---------------------------------------------------------------------------
.subckt startup VDD VSS PB VG NB VBG START

* Start-up resistor
* 4 MOhm, eight segments
xfeed1    VDD    feed1  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed2    feed1  feed2  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed3    feed2  feed3  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed4    feed3  feed4  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed5    feed4  feed5  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed6    feed5  feed6  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed7    feed6  feed7  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236
xfeed8    feed7  START  VSS  sky130_fd_pr__res_xhigh_po w=1 l=236

* Wake-up drivers
xwake     PB     START  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=20 ad=0.5 as=0.5 pd=3  ps=3   $ long, so the forced bias current peaks at 2 to 7 uA
xlift     VDD    START  VG      VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1  ad=10  as=10  pd=41 ps=41  $ wide, lifts VG far enough at 2.7 V despite body effect

* VBG sense divider
* The core pull-down sees 0.8 VBG, so it needs VBG near 1 V at -40 C,
* well above VBE at full core current, yet still takes S below 0.1 V at
* the working VBG. 3.5 MOhm, ten equal segments, tap after two.
xdivide1  VBG     divide1 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide2  divide1 sense   VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide3  sense   divide3 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide4  divide3 divide4 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide5  divide4 divide5 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide6  divide5 divide6 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide7  divide6 divide7 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide8  divide7 divide8 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide9  divide8 divide9 VSS  sky130_fd_pr__res_xhigh_po w=1 l=165
xdivide10 divide9 VSS     VSS  sky130_fd_pr__res_xhigh_po w=1 l=165

* Release pull-downs
* In series, so START falls only once both the bias (NB) and the core (VBG)
* conduct. START crosses VDD/2 at VBG of 0.66 V (ff, 125 C) to 1.07 V (ss,
* -40 C), at least 134 mV above VBE at full core current over tt, ss and
* ff, -40 to 125 C and 2.7 to 3.6 V, and is below 0.1 V by VBG 1.11 V.
* With the amplifier sinking 2 uA from VG the start-up lets go at least
* 74 mV above that VBE, where A - B is 16.7 mV or more.
xbiasok   START   NB    release VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8  l=4  ad=4   as=4   pd=17 ps=17  $ 8 times VDD/R or more at ff_hot, where NB is weakest
xcoreok   release sense VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2  ad=10  as=10  pd=41 ps=41  $ gm/ID 18 at the threshold for a sharp release

.ends startup
