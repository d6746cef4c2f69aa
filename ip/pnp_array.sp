* ---------------------------------------------------------------------------
* pnp_array.sp  Kuijk core PNP pair, 1 to 8 common centroid
* ---------------------------------------------------------------------------
.subckt pnp_array EA EB VSS

* 5 by 5 array, instance xq<row><column>
*   xq11 xq12 xq13 xq14 xq15      D  D  D  D  D
*   xq21 xq22 xq23 xq24 xq25      D  Q2 Q2 Q2 D
*   xq31 xq32 xq33 xq34 xq35      D  Q2 Q1 Q2 D
*   xq41 xq42 xq43 xq44 xq45      D  Q2 Q2 Q2 D
*   xq51 xq52 xq53 xq54 xq55      D  D  D  D  D
* Every unit is its own instance so that each draws its own IS mismatch.
* The dummy ring (D) keeps every active unit off the array's edge. Its
* emitters sit on VSS with the bases and collectors.

* row 1
xq11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 2
xq21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq22 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq23 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq25 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 3
xq31 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq32 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq33 VSS VSS EA  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq34 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq35 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 4
xq41 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq42 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq43 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq44 VSS VSS EB  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq45 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 5
xq51 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq52 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq53 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq54 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq55 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends pnp_array
