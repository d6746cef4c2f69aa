* -----------------------------------------------------------------------------
* model_res.sp  resistor pieces against temperature
* -----------------------------------------------------------------------------
* Each piece at about its working current, with its body on VSS: the core
* unit and trim, one Rp unit, one fine unit and the string's segment. The
* Rp unit gets the 0.16 uA that it carries in the core, because the value of
* narrow poly moves with the voltage across it.
iunit    0 unit    dc 3u
xunit    unit    0 0 sky130_fd_pr__res_high_po_1p41 l={unit_length}
itrim    0 trim    dc 3u
xtrim    trim    0 0 sky130_fd_pr__res_high_po_1p41 l={trim_length}
iscale   0 scale   dc 0.16u
xscale   scale   0 0 sky130_fd_pr__res_high_po_0p35 l={scale_length}
ifine    0 fine    dc 2u
xfine    fine    0 0 sky130_fd_pr__res_high_po_5p73 l={fine_length}
isegment 0 segment dc 2u
xsegment segment 0 0 sky130_fd_pr__res_high_po_1p41 l={segment_length}

.control
set num_threads=1
dc temp -40 125 5
let unit_ohm = v(unit) / 3u
let trim_ohm = v(trim) / 3u
let scale_ohm = v(scale) / 0.16u
let fine_ohm = v(fine) / 2u
let segment_ohm = v(segment) / 2u
wrdata res_grid.txt unit_ohm trim_ohm scale_ohm fine_ohm segment_ohm
dc temp $&corner_temp $&corner_temp 1
let unit_ohm = v(unit) / 3u
let trim_ohm = v(trim) / 3u
let scale_ohm = v(scale) / 0.16u
let fine_ohm = v(fine) / 2u
let segment_ohm = v(segment) / 2u
wrdata res_corner.txt unit_ohm trim_ohm scale_ohm fine_ohm segment_ohm
.endc
