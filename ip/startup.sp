* ---------------------------------------------------------------------------
* startup.sp  Start-up for the bias and the reference core
* ---------------------------------------------------------------------------
.subckt startup VDD VSS PB VG NB VBG START

* Start-up resistor
* 4 MOhm, eight segments
xfeed1    VDD    feed1  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed2    feed1  feed2  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed3    feed2  feed3  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed4    feed3  feed4  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed5    feed4  feed5  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed6    feed5  feed6  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed7    feed6  feed7  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xfeed8    feed7  START  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=67.8

* Wake-up drivers
* 1 MOhm under the wake device keeps its pull on PB under about 1 uA, however
* high START rises. A harder pull overdrives NB and the fold sinks, and as
* they recover after the hand-over the mirror drives VBG high when cold.
xwake     PB      START   wakesrc VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.5 as=0.5 pd=3   ps=3    $ weak, so NB and the fold sinks are not overdriven at hand-over
xwakedeg1 wakesrc wakedeg VSS   sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xwakedeg2 wakedeg VSS     VSS   sky130_fd_pr__res_xhigh_po_0p35 l=67.8

* VG lift
* The lift follows START only while the core is off. Once 0.95 VBG passes
* one NMOS threshold, xliftoff takes the lift's gate to VSS, so a fast
* supply edge cannot carry VG past the level at which the core conducts.
* The gate driver runs from START and draws nothing after the hand-over.
xliftp    lift    sense   START   START sky130_fd_pr__pfet_g5v0d10v5 w=1   l=4  ad=0.5 as=0.5 pd=3   ps=3    $ own n-well on START
xliftoff  lift    sense   VSS     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2  ad=2   as=2   pd=9   ps=9    $ outpulls xliftp near the release threshold
xlift     VDD     lift    VG      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20  l=1  ad=10  as=10  pd=41  ps=41   $ wide, lifts VG far enough at 2.7 V despite body effect

* VBG sense divider
* The core pull-down sees 0.95 VBG. 3.5 MOhm in ten segments, the first
* split in two around the tap.
xdivide1  VBG     sense   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=23.725
xdivide1b sense   divide1 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=23.725
xdivide2  divide1 divide2 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide3  divide2 divide3 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide4  divide3 divide4 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide5  divide4 divide5 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide6  divide5 divide6 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide7  divide6 divide7 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide8  divide7 divide8 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide9  divide8 divide9 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45
xdivide10 divide9 VSS     VSS  sky130_fd_pr__res_xhigh_po_0p35 l=47.45

* Release pull-downs
* In series, so START falls only once both the bias (NB) and the core
* (VBG) conduct. The release level follows the pull-down's threshold, so
* it is lowest when hot. A later release when cold lets VBG overshoot.
xbiasok   START   NB    release VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8  l=4  ad=4   as=4   pd=17 ps=17  $ 8 times VDD/R or more at ff_hot, where NB is weakest
xcoreok   release sense VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2  ad=10  as=10  pd=41 ps=41  $ gm/ID 18 at the threshold for a sharp release

.ends startup
