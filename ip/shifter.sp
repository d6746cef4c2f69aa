* ---------------------------------------------------------------------------
* shifter.sp  trim code level shifter, VDDL to VDD
* ---------------------------------------------------------------------------
.subckt shifter VDD VDDL VSS IN OUT OUTB

* Input inverter on VDDL
* 5 V devices here too. In the bit-1 state this pair leaks 24 pA at ff_hot,
* where a pfet_01v8 of w=1 l=0.15 leaks 206 nA, and it still switches at
* 1.62 V when cold.
xinp   INB  IN   VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.5  as=0.5  pd=3    ps=3
xinn   INB  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3   $ l=1 for a tenth of the leakage when hot

* Latch
xpulla A    IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=1    as=1    pd=5    ps=5   $ beats the load at VDDL = 1.62 V, cold
xpullb B    INB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=1    as=1    pd=5    ps=5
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

* Outputs
* Sized for the 64 switch gates of tree level 0, about 0.5 pF.
xoutp  OUT  A    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5
xoutn  OUT  A    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3
xoutbp OUTB B    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5
xoutbn OUTB B    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.5  as=0.5  pd=3    ps=3

.ends shifter
