* ---------------------------------------------------------------------------
* rnet.sp  Kuijk core resistors R1, R2, R3 and the scale pair Rp
* ---------------------------------------------------------------------------
* Written by resistors.py, which holds the counts and the row order.
.subckt rnet VBG A B EB VSS

* Unit l=46 (10.86 kOhm at 27 C)
* R1 and R2 are 20 units and two l=9.85 trim segments each, R3 is 2 units.
* The trims set R1/R3 for the flattest VREF over temperature.
* Main row, left to right
xtrimdummy_1 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=9.85
xr1trim_1  VBG    n1_1   VSS sky130_fd_pr__res_high_po_1p41 l=9.85
xr2trim_1  VBG    n2_1   VSS sky130_fd_pr__res_high_po_1p41 l=9.85
xdummy_1   VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_2   VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_1      n1_1   n1_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_1      n2_1   n2_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_2      n1_2   n1_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_2      n2_2   n2_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_3      n1_3   n1_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_3      n2_3   n2_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_4      n1_4   n1_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_4      n2_4   n2_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_5      n1_5   n1_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_5      n2_5   n2_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_6      n1_6   n1_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_6      n2_6   n2_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_7      n1_7   n1_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_7      n2_7   n2_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_8      n1_8   n1_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_8      n2_8   n2_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_9      n1_9   n1_10  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_9      n2_9   n2_10  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_10     n1_10  n1_11  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_10     n2_10  n2_11  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr3_1      B      n3_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr3_2      n3_1   EB     VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_11     n2_11  n2_12  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_11     n1_11  n1_12  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_12     n2_12  n2_13  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_12     n1_12  n1_13  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_13     n2_13  n2_14  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_13     n1_13  n1_14  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_14     n2_14  n2_15  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_14     n1_14  n1_15  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_15     n2_15  n2_16  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_15     n1_15  n1_16  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_16     n2_16  n2_17  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_16     n1_16  n1_17  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_17     n2_17  n2_18  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_17     n1_17  n1_18  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_18     n2_18  n2_19  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_18     n1_18  n1_19  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_19     n2_19  n2_20  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_19     n1_19  n1_20  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_20     n2_20  n2_21  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_20     n1_20  n1_21  VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_3   VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_4   VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2trim_2  n2_21  B      VSS sky130_fd_pr__res_high_po_1p41 l=9.85
xr1trim_2  n1_21  A      VSS sky130_fd_pr__res_high_po_1p41 l=9.85
xtrimdummy_2 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=9.85

* Rp from A and from B to VSS, 20 units of l=202 each.
* R1/Rp scales VBG to about 1.30 V, so the trim string can reach 1.200 V
* from any die in the untrimmed window. Rp is res_high_po like R1, because
* the ratio must not move with temperature.
* Scale row, left to right
xscaledummy_1 VSS    VSS    VSS sky130_fd_pr__res_high_po_0p35 l=202
xscaledummy_2 VSS    VSS    VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_1      A      npa_1  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_1      B      npb_1  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_2      npb_1  npb_2  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_2      npa_1  npa_2  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_3      npa_2  npa_3  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_3      npb_2  npb_3  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_4      npb_3  npb_4  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_4      npa_3  npa_4  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_5      npa_4  npa_5  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_5      npb_4  npb_5  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_6      npb_5  npb_6  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_6      npa_5  npa_6  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_7      npa_6  npa_7  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_7      npb_6  npb_7  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_8      npb_7  npb_8  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_8      npa_7  npa_8  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_9      npa_8  npa_9  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_9      npb_8  npb_9  VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_10     npb_9  npb_10 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_10     npa_9  npa_10 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_11     npa_10 npa_11 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_11     npb_10 npb_11 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_12     npb_11 npb_12 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_12     npa_11 npa_12 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_13     npa_12 npa_13 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_13     npb_12 npb_13 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_14     npb_13 npb_14 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_14     npa_13 npa_14 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_15     npa_14 npa_15 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_15     npb_14 npb_15 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_16     npb_15 npb_16 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_16     npa_15 npa_16 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_17     npa_16 npa_17 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_17     npb_16 npb_17 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_18     npb_17 npb_18 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_18     npa_17 npa_18 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_19     npa_18 npa_19 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_19     npb_18 npb_19 VSS sky130_fd_pr__res_high_po_0p35 l=202
xpb_20     npb_19 VSS    VSS sky130_fd_pr__res_high_po_0p35 l=202
xpa_20     npa_19 VSS    VSS sky130_fd_pr__res_high_po_0p35 l=202
xscaledummy_3 VSS    VSS    VSS sky130_fd_pr__res_high_po_0p35 l=202
xscaledummy_4 VSS    VSS    VSS sky130_fd_pr__res_high_po_0p35 l=202

.ends rnet
