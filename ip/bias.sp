* ---------------------------------------------------------------------------
* bias.sp  Constant-Vgs/R bias reference and cascode gate bias
* ---------------------------------------------------------------------------
.subckt bias VDD VSS PB PC NB NC

* Vgs/R reference
* IB = Vgs(xsense) / R(xref1..7), 1.0 uA at tt. The loop also has a
* zero-current state, which the start-up leaves by pulling PB down.
xdiode     PB      PB      VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9    $ unit PB device at IB, gm/ID 5.7, Vov 0.34 V
xfollower  PB      drive   ref     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=2  ad=10   as=10   pd=41  ps=41   $ gm/ID 18, Vdsat 0.05 V for headroom at ss_cold
xmirror1   mirror  PB      VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9    $ two units in series, about IB/2
xmirror2   drive   PB      mirror  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9
xsense     drive   ref     VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=36  l=2  ad=18   as=18   pd=73  ps=73   $ gm/ID 18, Vgs 0.70 V at IB/2

* Reference resistor
* 700 kOhm in seven segments
xref1      ref     ref1    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55
xref2      ref1    ref2    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55
xref3      ref2    ref3    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55
xref4      ref3    ref4    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55
xref5      ref4    ref5    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55
xref6      ref5    ref6    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55
xref7      ref6    VSS     VSS  sky130_fd_pr__res_xhigh_po_0p35 l=13.55

* NB diode
* At 2 IB, so NB settles in about 0.5 us on the sinks' 6 pF of gate and
* the amplifier drives soon after the start-up lets go.
xnbsource1 NB      PB      VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9    $ two PB units, 2 IB
xnbsource2 NB      PB      VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9
xnbtop     NB      NB      nbmid   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16  l=18 ad=8    as=8    pd=33  ps=33   $ sinks' density, gm/ID 6, Vov 0.3 V
xnbbottom  nbmid   NB      VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16  l=18 ad=8    as=8    pd=33  ps=33

* NC leg
* Wide-swing cascode bias. The foot, gated from NC, runs in triode and sets
* the fold node, since the replica above it has the fold cascode's current
* density. Both follow sqrt(IB/k) as the sinks' saturation edge does.
xncsource1 ncmid   PB      VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9    $ two units in series, about IB/2
xncsource2 NC      PB      ncmid   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8  ad=2    as=2    pd=9   ps=9
xnccascode NC      NC      ncfoot  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=4  ad=1.65 as=1.65 pd=7.6 ps=7.6  $ fold cascode's density, gm/ID 14
xncfoot    ncfoot  NC      VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.5  as=0.5  pd=3   ps=3    $ triode, about 0.45 V at tt

* PC leg
* 0.45 V drop below VDD the same way, then the top cascode replica as a diode
xpchead1   VDD     pchead1 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead2   pchead1 pchead2 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead3   pchead2 pchead3 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead4   pchead3 pchead4 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead5   pchead4 pchead5 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead6   pchead5 pchead6 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead7   pchead6 pchead7 VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpchead8   pchead7 pchead  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=16.1
xpccascode PC      PC      pchead  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=4  ad=1.65 as=1.65 pd=7.6 ps=7.6  $ top cascode at a third of its current, gm/ID 11
xpcsink1   PC      NB      pcmid   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=18 ad=2    as=2    pd=9   ps=9    $ half-width NB pair, about IB/2
xpcsink2   pcmid   NB      VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=18 ad=2    as=2    pd=9   ps=9

.ends bias
