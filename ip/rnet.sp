* ---------------------------------------------------------------------------
* rnet.sp  Kuijk core resistors R1, R2 and R3
* ---------------------------------------------------------------------------
* Written by resistors.py, which holds the counts and the row order.
.subckt rnet VBG A B EB VSS

* Unit l=46 (10.87 kOhm at 27 C)
* R1 and R2 are 19 units and one l=20 trim segment each, R3 is 2 units.
* The trim sets K = R1/R3 = 9.725 at 27 C, the flattest VREF over temperature.
* Row order left to right
xdummy_1 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_2 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_1    VBG    n1_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_1    VBG    n2_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_2    n1_1   n1_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_2    n2_1   n2_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_3    n1_2   n1_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_3    n2_2   n2_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_4    n1_3   n1_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_4    n2_3   n2_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_5    n1_4   n1_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_5    n2_4   n2_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_6    n1_5   n1_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_6    n2_5   n2_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_7    n1_6   n1_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_7    n2_6   n2_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_8    n1_7   n1_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_8    n2_7   n2_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_9    n1_8   n1_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_9    n2_8   n2_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_10   n1_9   n1_10  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2trim  n2_9   n2_10  VSS sky130_fd_pr__res_high_po_1p41 l=20
xr3_1    B      n3_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xr3_2    n3_1   EB     VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1trim  n1_10  n1_11  VSS sky130_fd_pr__res_high_po_1p41 l=20
xr2_10   n2_10  n2_11  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_11   n1_11  n1_12  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_11   n2_11  n2_12  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_12   n1_12  n1_13  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_12   n2_12  n2_13  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_13   n1_13  n1_14  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_13   n2_13  n2_14  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_14   n1_14  n1_15  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_14   n2_14  n2_15  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_15   n1_15  n1_16  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_15   n2_15  n2_16  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_16   n1_16  n1_17  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_16   n2_16  n2_17  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_17   n1_17  n1_18  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_17   n2_17  n2_18  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_18   n1_18  n1_19  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_18   n2_18  n2_19  VSS sky130_fd_pr__res_high_po_1p41 l=46
xr1_19   n1_19  A      VSS sky130_fd_pr__res_high_po_1p41 l=46
xr2_19   n2_19  B      VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_3 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_4 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46

.ends rnet
