* ---------------------------------------------------------------------------
* divider.sp  VREF tap on the bandgap voltage
* ---------------------------------------------------------------------------
* Written by resistors.py, which holds the counts and the row order.
.subckt divider VBG VREF VSS

* Unit l=46 as in rnet
* Ra is 1 unit and Rb 36 units, so VREF is 36/37 of VBG (1.2000 V at tt, 27 C).
* Row order left to right
xdummy_1 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xra_1    VBG    VREF   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_1    VREF   nb_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_2    nb_1   nb_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_3    nb_2   nb_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_4    nb_3   nb_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_5    nb_4   nb_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_6    nb_5   nb_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_7    nb_6   nb_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_8    nb_7   nb_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_9    nb_8   nb_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_10   nb_9   nb_10  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_11   nb_10  nb_11  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_12   nb_11  nb_12  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_13   nb_12  nb_13  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_14   nb_13  nb_14  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_15   nb_14  nb_15  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_16   nb_15  nb_16  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_17   nb_16  nb_17  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_18   nb_17  nb_18  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_19   nb_18  nb_19  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_20   nb_19  nb_20  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_21   nb_20  nb_21  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_22   nb_21  nb_22  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_23   nb_22  nb_23  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_24   nb_23  nb_24  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_25   nb_24  nb_25  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_26   nb_25  nb_26  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_27   nb_26  nb_27  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_28   nb_27  nb_28  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_29   nb_28  nb_29  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_30   nb_29  nb_30  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_31   nb_30  nb_31  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_32   nb_31  nb_32  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_33   nb_32  nb_33  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_34   nb_33  nb_34  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_35   nb_34  nb_35  VSS sky130_fd_pr__res_high_po_1p41 l=46
xrb_36   nb_35  VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_2 VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46

.ends divider
