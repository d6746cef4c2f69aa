* -----------------------------------------------------------------------------
* model_res.sp  resistor unit and trim segment against temperature
* -----------------------------------------------------------------------------
* One l=46 unit and one l=20 trim segment, as in rnet and the divider, each
* fed 3 uA with its body on VSS
iunit 0 unit dc 3u
xunit unit 0 0 sky130_fd_pr__res_high_po_1p41 l=46
itrim 0 trim dc 3u
xtrim trim 0 0 sky130_fd_pr__res_high_po_1p41 l=20

.control
set num_threads=1
dc temp -40 125 5
let unit_ohm = v(unit) / 3u
let trim_ohm = v(trim) / 3u
wrdata res_grid.txt unit_ohm trim_ohm
dc temp $&corner_temp $&corner_temp 1
let unit_ohm = v(unit) / 3u
let trim_ohm = v(trim) / 3u
wrdata res_corner.txt unit_ohm trim_ohm
.endc
