* ---------------------------------------------------------------------------
* shifter.sp  trim code level shifter, VDDL to VDD
* ---------------------------------------------------------------------------
.subckt shifter VDD VH VDDL VSS IN OUT OUTB

* Input inverter on VDDL
* 5 V devices here too. In the bit-1 state this pair leaks 24 pA at ff_hot,
* where a pfet_01v8 of w=1 l=0.15 leaks 206 nA, and it still switches at
* 1.62 V when cold.
xinp   INB  IN   VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.5  as=0.5  pd=3    ps=3
xinn   INB  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3   $ l=1 for a tenth of the leakage when hot

* Second inverter on VDDL
* The pin drives no gate but the first inverter's. Both latch pull-downs
* then see levels bounded by VDDL, so a pin driven high while VDDL is at
* 0 V cannot set the bit.
xbufp  INBUF INB  VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.5  as=0.5  pd=3    ps=3
xbufn  INBUF INB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3

* Latch
xpulla A    INBUF VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=1    as=1    pd=5    ps=5   $ beats the load at VDDL = 1.62 V, cold
xpullb B    INB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=1    as=1    pd=5    ps=5
xloada A    B    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, so the pull-downs flip it
xloadb B    A    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84
xholdb B    A    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84 $ B follows A, never left floating

* Default side
* With VDDL at 0 V both pull-downs are off and the latch alone would keep
* any state. This pull-up is fully on then and takes A high, so OUT is low
* at DC whatever the latch held. With VDDL up it draws current only while
* IN is high (55 nA at tt, 104 nA at ff_hot, 1 nA at ss_cold).
xweak1 WEAK VDDL VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
xweak2 A    VDDL WEAK VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84

* Power-up bias
* Gate capacitors hold A to VDD and B to VSS while the supply ramps, so even
* a 100 ns ramp powers up with OUT below 10 mV.
xbiasa VDD  A    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=1    as=1    pd=5    ps=5
xbiasb VSS  B    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   ad=1    as=1    pd=5    ps=5

* Outputs on VH
* Sized for the 64 switch gates of tree level 0, about 0.5 pF. The high
* level is VH, which does not follow VDD, because the switch gates'
* overlap and channel charge put a supply edge straight into the taps.
* Each PMOS sits in its own n-well on VH, and a latch node at VDD turns
* it fully off, since VH lies below VDD.
xoutp  OUT  A    VH   VH   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5
xoutn  OUT  A    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3
xoutbp OUTB B    VH   VH   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5
xoutbn OUTB B    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3

.ends shifter
