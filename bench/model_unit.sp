* -----------------------------------------------------------------------------
* model_unit.sp  V-to-I resistor unit against temperature
* -----------------------------------------------------------------------------
* One unit of R_F and R_X at R_F's current, body on VSS
iunit 0 unit dc 0.8u
xunit unit 0 0 sky130_fd_pr__res_high_po_0p35 l={unit_length}

.control
set num_threads=1
dc temp -40 125 5
let unit_ohm = v(unit) / 0.8u
wrdata unit_grid.txt unit_ohm
dc temp $&corner_temp $&corner_temp 1
let unit_ohm = v(unit) / 0.8u
wrdata unit_corner.txt unit_ohm
.endc
