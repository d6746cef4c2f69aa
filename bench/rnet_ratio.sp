rnet_ratio  R1 to R3 ratio of the core resistors
* -----------------------------------------------------------------------------
* rnet_ratio.sp  R1 to R3 ratio of the core resistors
* -----------------------------------------------------------------------------
.include ../ip/rnet.sp

* VBG at the core's level, through a short kit resistor
vstim stim 0 1.23
xsource stim vbg 0 sky130_fd_pr__res_high_po_1p41 l=2

* A and EB held at VSS through ammeters
xrnet vbg a b eb 0 rnet
vmeas_a  a  0 0
vmeas_eb eb 0 0

.control
set num_threads=1
op
let r1 = v(vbg) / i(vmeas_a)
let r3 = v(b) / i(vmeas_eb)
let k = r1 / r3
let r1_kohm = r1 / 1000
let r3_kohm = r3 / 1000
let vbg_v = v(vbg)
print k r1_kohm r3_kohm vbg_v
.endc
.end
