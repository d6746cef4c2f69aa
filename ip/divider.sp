* ---------------------------------------------------------------------------
* divider.sp  VREF tap on the bandgap voltage
* ---------------------------------------------------------------------------
* Written by resistors.py, which holds the counts and the row order.
.subckt divider VBG VREF VSS

* Unit l=46 as in rnet
* Ra is 1 unit and Rb 12 units, so VREF is 12/13 of VBG (1.2000 V at tt, 27 C).
* Row order left to right
xdummy_1   VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xra_1      VBG    VREF   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_1      VREF   nb_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_2      nb_1   nb_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_3      nb_2   nb_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_4      nb_3   nb_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_5      nb_4   nb_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_6      nb_5   nb_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_7      nb_6   nb_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_8      nb_7   nb_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_9      nb_8   nb_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_10     nb_9   nb_10  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_11     nb_10  nb_11  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_12     nb_11  VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_2   VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46

.ends divider
