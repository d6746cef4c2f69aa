* ---------------------------------------------------------------------------
* rail.sp  VSS-referenced rails for the cascode and switch gates
* ---------------------------------------------------------------------------
.subckt rail VDD VSS PB NB VBG VN VH

* VN, one NMOS diode above VBG
* IB/2 from PB into a g5v0d10v5 diode whose source sits on VBG, so VN is
* about 1.2 V above the core (2.50 V at tt, 2.61 V at ss_cold, 2.35 V at
* ff_hot with VBG at 1.3 V). Its body effect does most of the lift. The
* current returns into VBG, so VN follows the core up from zero and the
* follower always has drain room. The diode holds VN at about 70 kOhm,
* stiff enough against the cascode's gate-drain charge on a supply edge
* with no reservoir.
xsource1 nsource PB VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9  ps=9    $ two PB units in series, IB/2
xsource2 VN      PB nsource VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9  ps=9
xdiode   VN      VN VBG     VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17

* VH, switch gate high level
* A native follower, about 0.35 V below VN, with an IB/2 sink below the
* gate filter. The shifters' output stages run from VH, so the tree's
* switch gates hold still while VDD moves.
xhigh    VDD  VNF VH  VSS sky130_fd_pr__nfet_05v0_nvt  w=20 l=2  ad=10 as=10 pd=41 ps=41

* Follower gate filter
* A code change charges up to 1 pF of switch gates from VH. With the
* follower's gate on VN, VH dipped by 0.38 V and took VN down by 0.1 V
* through the gate, and VN reaches VBG through the diode. 190 kOhm and
* 1.8 pF between VN and the gate hold VN's dip to about 16 mV.
xfilter1 VN   fil1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xfilter2 fil1 fil2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xfilter3 fil2 fil3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xfilter4 fil3 VNF  VSS sky130_fd_pr__res_high_po_0p35 l=50
xhold    VNF  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsink1   VH   NB sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=18 ad=2  as=2  pd=9  ps=9    $ half-width NB pair, IB/2
xsink2   sink NB VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=18 ad=2  as=2  pd=9  ps=9

* VH reservoir
* A code change switches up to 1 pF of gates onto VH. With 3.6 pF here VH
* dips by 0.15 V instead of 0.28 V, and the code sweep's reading 4 us
* after a change alternates by 6 uV between even and odd codes, not 28 uV.
xreserve1 VH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreserve2 VH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rail
