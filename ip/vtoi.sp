* ---------------------------------------------------------------------------
* vtoi.sp  V-to-I for the trimmed current output
* ---------------------------------------------------------------------------
.subckt vtoi VDD VSS VBG A PB NB PI X

* ---------------------------------------------------------------------------
* X amplifier, holds X at VBG through the gate line PI
* ---------------------------------------------------------------------------
* Native input pair, since VBG near 1.3 V leaves a g5v0d10v5 pair too little
* tail room at ss_cold and a PMOS pair none at all. Each side is two devices
* in series for a 40 um channel (the native bins end at 25 um), which keeps
* gm low for the Miller loop and the area up for matching.
xxtail1  xtailm  NB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4.5 ad=1   as=1   pd=5   ps=5    $ half the NB pair's W/L at short L, IB with little load on NB
xxtail2  xtail   NB     xtailm VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=4.5 ad=1   as=1   pd=5   ps=5
xxsense1 xdiode  X      xsensem VSS sky130_fd_pr__nfet_05v0_nvt  w=2  l=20 ad=1   as=1   pd=5   ps=5
xxsense2 xsensem X      xtail  VSS  sky130_fd_pr__nfet_05v0_nvt  w=2  l=20 ad=1   as=1   pd=5   ps=5
xxref1   PI      VBG    xrefm  VSS  sky130_fd_pr__nfet_05v0_nvt  w=2  l=20 ad=1   as=1   pd=5   ps=5
xxref2   xrefm   VBG    xtail  VSS  sky130_fd_pr__nfet_05v0_nvt  w=2  l=20 ad=1   as=1   pd=5   ps=5
xxload1  xdiode  xdiode VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=8   as=8   pd=33  ps=33   $ near the MP units' density, so PI rests at the diode's level
xxload2  PI      xdiode VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=8   as=8   pd=33  ps=33

* Miller compensation across MP
* The PI line carries about 8 pF of unit gates. Loop unity gain near 150 kHz
* with 68 degrees of margin. The series unit moves the right-half-plane zero
* of the Miller capacitor out of the way.
xxnull   PI      xcomp  VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xxcomp   xcomp   X      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Y amplifier, holds Y at A and sinks the R_X current
* ---------------------------------------------------------------------------
* PMOS pair in its own n-well on the tail. The diode sits on the Y side, so
* a rise of Y lifts the sink's gate.
xytail   ytail   PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=8  ad=1   as=1   pd=5   ps=5    $ half a PB unit, IB/2
xyref    ygate   A      ytail  ytail sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=3   as=3   pd=13  ps=13    $ gm/ID 10, Vsg 1.2 V
xysense  ydiode  Y      ytail  ytail sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=3   as=3   pd=13  ps=13
xyload1  ydiode  ydiode VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=8  ad=2   as=2   pd=9   ps=9
xyload2  ygate   ydiode VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=8  ad=2   as=2   pd=9   ps=9
xysink   Y       ygate  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3  l=8  ad=1.5 as=1.5 pd=7   ps=7    $ loads' density at 0.19 uA

* Miller compensation across the sink
* Three units in series, more than 1/gm of the sink, so the capacitor's zero
* lies in the left half-plane and the gain margin stays above 12 dB.
xynull1  ygate   ynull1 VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xynull2  ynull1  ynull2 VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xynull3  ynull2  ycomp  VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xycomp   ycomp   Y      sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------------------
* R_F, 13 units from X to VSS
* ---------------------------------------------------------------------------
* R_F and R_X share one unit, so I = VBG/R_F + (VBG - VA)/R_X follows 1/R.
* The count ratio 13/27 gives the flattest I from -40 to 125 C with the
* second term at 18 % of I. The unit length sets I to 1.01 uA at tt, 27 C.
xrf1     X       rf1    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf2     rf1     rf2    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf3     rf2     rf3    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf4     rf3     rf4    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf5     rf4     rf5    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf6     rf5     rf6    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf7     rf6     rf7    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf8     rf7     rf8    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf9     rf8     rf9    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf10    rf9     rf10   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf11    rf10    rf11   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf12    rf11    rf12   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrf13    rf12    VSS    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6

* ---------------------------------------------------------------------------
* R_X, 27 units from X to Y
* ---------------------------------------------------------------------------
xrx1     X       rx1    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx2     rx1     rx2    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx3     rx2     rx3    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx4     rx3     rx4    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx5     rx4     rx5    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx6     rx5     rx6    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx7     rx6     rx7    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx8     rx7     rx8    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx9     rx8     rx9    VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx10    rx9     rx10   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx11    rx10    rx11   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx12    rx11    rx12   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx13    rx12    rx13   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx14    rx13    rx14   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx15    rx14    rx15   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx16    rx15    rx16   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx17    rx16    rx17   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx18    rx17    rx18   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx19    rx18    rx19   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx20    rx19    rx20   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx21    rx20    rx21   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx22    rx21    rx22   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx23    rx22    rx23   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx24    rx23    rx24   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx25    rx24    rx25   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx26    rx25    rx26   VSS  sky130_fd_pr__res_high_po_0p35 l=120.6
xrx27    rx26    Y      VSS  sky130_fd_pr__res_high_po_0p35 l=120.6

.ends vtoi
