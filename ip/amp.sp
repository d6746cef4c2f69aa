* ---------------------------------------------------------------------------
* amp.sp  PMOS-input folded cascode amplifier
* ---------------------------------------------------------------------------
.subckt amp VDD VSS INP INN OUT PB PC NB NC START

* ---------------------------------------------------------------------------
* Tail, 4 IB
* ---------------------------------------------------------------------------
* Left uncascoded, so the pair keeps its headroom at 2.7 V and -40 C.
XT1 TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XT2 TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XT3 TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XT4 TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

* ---------------------------------------------------------------------------
* Input pair, 2 IB each
* ---------------------------------------------------------------------------
* Each side is 1400 um2 to hold the pair share of the offset near 0.46 mV sigma.
* Both devices sit in one n-well tied to TAIL.
XPP FOLDP INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=112 l=12.5 ad=56 as=56 pd=225 ps=225  $ gm/ID 14, Vov 0.10 V
XPN FOLDN INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=112 l=12.5 ad=56 as=56 pd=225 ps=225  $ gm/ID 14, Vov 0.10 V

* ---------------------------------------------------------------------------
* Fold sinks, 3.5 IB each
* ---------------------------------------------------------------------------
XSP1 FOLDP NB SINKP VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=18 ad=14 as=14 pd=57 ps=57  $ gm/ID 6, Vov 0.30 V
XSP2 SINKP NB VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=18 ad=14 as=14 pd=57 ps=57
XSN1 FOLDN NB SINKN VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=18 ad=14 as=14 pd=57 ps=57
XSN2 SINKN NB VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=18 ad=14 as=14 pd=57 ps=57

* ---------------------------------------------------------------------------
* Fold cascodes, 1.5 IB each
* ---------------------------------------------------------------------------
XCP DIODE NC FOLDP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21  $ gm/ID 14, Vov 0.08 V
XCN OUT   NC FOLDN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* ---------------------------------------------------------------------------
* Wide-swing PMOS mirror, 1.5 IB each
* ---------------------------------------------------------------------------
* The diode sits on the INP side. A rise of INP cuts the INP device's current,
* so the diode side draws more and the OUT side sources more while its own
* cascode sinks less, and OUT rises.
XMP1 TOPPA DIODE VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=15 ad=12 as=12 pd=49 ps=49  $ gm/ID 6, Vov 0.30 V
XMP2 TOPP  DIODE TOPPA VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=15 ad=12 as=12 pd=49 ps=49
XKP  DIODE PC    TOPP  VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21     $ gm/ID 10.5, Vov 0.18 V
XMN1 TOPNA DIODE VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=15 ad=12 as=12 pd=49 ps=49
XMN2 TOPN  DIODE TOPNA VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=15 ad=12 as=12 pd=49 ps=49
XKN  OUT   PC    TOPN  VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* ---------------------------------------------------------------------------
* Start-up pull on the mirror gate
* ---------------------------------------------------------------------------
* While START is high, XST switches in a pull of about IB, mirrored from NB.
* It holds DIODE near its working level, so the mirror sources as soon as
* the start-up lets go instead of waiting for 1.5 IB to slew several pF of
* gate down from VDD. The pull follows the bias, not START: START reaches
* VDD on a fast supply edge, and a pull set by START drags DIODE far below
* its working level, so that the mirror drives VBG high after the hand-over.
XSTN DIODE NB    PULL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=18 ad=2   as=2   pd=9 ps=9    $ half the NB diode leg's W/L, about IB
XST  PULL  START VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4  ad=0.5 as=0.5 pd=3 ps=3    $ switch below, so PULL never floats while START is high

* ---------------------------------------------------------------------------
* Compensation, 3.3 pF to VSS
* ---------------------------------------------------------------------------
* Two 30 x 27.5 um units, since the kit draws no MIM side above 30 um. Loop
* unity gain near 90 kHz at tt with 82 degrees of margin.
XCC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
XCC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5

.ends amp
