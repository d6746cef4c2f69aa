* ---------------------------------------------------------------------------
* isink.sp  four cascoded 1 uA sinks, each SUM/2
* ---------------------------------------------------------------------------
.subckt isink VDD VSS PB SUM IBIAS0 IBIAS1 IBIAS2 IBIAS3

* Reference, two units
* Built exactly as the outputs, so the stacks' drains sit at the same level
* and the ratio is the unit count. SUM is the stacks' gate line.
* An output whose pin is opened collapses its stack, and the stack's extra
* channel charge is drawn from SUM. The other outputs then dip by about 8 %
* and recover in 5 us. Their DC values do not move.
xref0cas   SUM     NC   ref0mid VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9   $ small cascode for little Cgd from the pins
xref0top   ref0mid SUM  ref0s1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49  $ stack of three, l=60 in all, 1440 um2
xref0mid   ref0s1  SUM  ref0s2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49  $ gm/ID 8 at 1 uA, 3-sigma pair mismatch 0.7 %
xref0bot   ref0s2  SUM  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xref1cas   SUM     NC   ref1mid VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9
xref1top   ref1mid SUM  ref1s1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xref1mid   ref1s1  SUM  ref1s2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xref1bot   ref1s2  SUM  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49

* IBIAS0
xout0cas   IBIAS0  NC   out0mid VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9
xout0top   out0mid SUM  out0s1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout0mid   out0s1  SUM  out0s2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout0bot   out0s2  SUM  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49

* IBIAS1
xout1cas   IBIAS1  NC   out1mid VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9
xout1top   out1mid SUM  out1s1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout1mid   out1s1  SUM  out1s2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout1bot   out1s2  SUM  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49

* IBIAS2
xout2cas   IBIAS2  NC   out2mid VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9
xout2top   out2mid SUM  out2s1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout2mid   out2s1  SUM  out2s2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout2bot   out2s2  SUM  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49

* IBIAS3
xout3cas   IBIAS3  NC   out3mid VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9
xout3top   out3mid SUM  out3s1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout3mid   out3s1  SUM  out3s2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49
xout3bot   out3s2  SUM  VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=12  as=12  pd=49 ps=49

* Cascode bias
* Wide-swing. A cascode copy at the unit current stands on a triode foot
* gated from NC, which puts the stacks' drains at 0.26 V (ss_cold) to
* 0.40 V (ff_hot), following their saturation edge.
xncsource  NC      PB   VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=8  ad=2   as=2   pd=9  ps=9   $ one PB unit, IB
xncreplica NC      NC   ncfoot  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2  ad=2   as=2   pd=9  ps=9
xncfoot    ncfoot  NC   VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=20 ad=1   as=1   pd=5  ps=5

* NC reservoir
* A pin edge of 3 V in 100 ns reaches NC through the cascode's Cgd and
* would kick every other output. About 11 pF keeps the other pins within
* 0.2 %. MIM, so it can sit over the stacks.
xncres1    NC      VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncres2    NC      VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncres3    NC      VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncres4    NC      VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncres5    NC      VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncres6    NC      VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends isink
