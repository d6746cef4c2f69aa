tree_noise  channel noise of one on-switch against 4kTR
* -----------------------------------------------------------------------------
* tree_noise.sp  switch noise against 4kT of its on-resistance
* -----------------------------------------------------------------------------
* Each switch passes 1.26 V with its gate at VDD and its body at VSS, and
* carries no DC current, since its far end returns to the same 1.26 V
* through a noiseless 1 MOhm. A 1 kOhm resistor in the same set-up
* calibrates 4kT.

vsupply vdd  0 {vdd}
vtap    tap  0 dc 1.26 ac 1
vhold   hold 0 1.26

* Reference resistor
rref  tap  oref 1k
rlref oref hold 1meg noisy=0
iref  0 oref dc 0 ac 0

* 5 V switch, W/L 8
xhv  tap vdd ohv 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
rlhv ohv hold 1meg noisy=0
ihv  0 ohv dc 0 ac 0

* Native switch of the tree, w=2 l=1
xnvt  tap vdd onvt 0 sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=1 as=1 pd=5 ps=5
rlnvt onvt hold 1meg noisy=0
invt  0 onvt dc 0 ac 0

* Native switch, W/L 8
xnvt8  tap vdd onvt8 0 sky130_fd_pr__nfet_05v0_nvt w=8 l=1 ad=4 as=4 pd=17 ps=17
rlnvt8 onvt8 hold 1meg noisy=0
invt8  0 onvt8 dc 0 ac 0

.control
set num_threads=1
op

* Impedance at each far end, by a 1 A probe
alter vtap ac = 0
alter iref ac = 1
alter ihv ac = 1
alter invt ac = 1
alter invt8 ac = 1
ac lin 1 10k 10k
let hv_kohm = real(v(ohv)) * 1e6 / (1e6 - real(v(ohv))) / 1e3
let nvt_kohm = real(v(onvt)) * 1e6 / (1e6 - real(v(onvt))) / 1e3
let nvt8_kohm = real(v(onvt8)) * 1e6 / (1e6 - real(v(onvt8))) / 1e3
print hv_kohm nvt_kohm nvt8_kohm
let zref = real(v(oref))
let zhv = real(v(ohv))
let znvt = real(v(onvt))
let znvt8 = real(v(onvt8))
set zref = "$&zref"
set zhv = "$&zhv"
set znvt = "$&znvt"
set znvt8 = "$&znvt8"

* Output noise density, one plot for each run
alter vtap ac = 1
alter iref ac = 0
alter ihv ac = 0
alter invt ac = 0
alter invt8 ac = 0
noise v(oref) vtap lin 1 10k 10k
let per_ohm = onoise_spectrum^2 / $zref
set per_ohm = "$&per_ohm"

* Power density over 4kT times the impedance, 1 for an honest device. The
* load's share cancels in the ratio to the reference resistor. A nan fails
* every comparison, so it is reported as a flag.
noise v(ohv) vtap lin 1 10k 10k
let hv_noise_ratio = onoise_spectrum^2 / ($per_ohm * $zhv)
if (hv_noise_ratio > -1e3) & (hv_noise_ratio < 1e3)
  print hv_noise_ratio
else
  echo "hv_noise_nan = 1"
end

noise v(onvt) vtap lin 1 10k 10k
let nvt_noise_ratio = onoise_spectrum^2 / ($per_ohm * $znvt)
if (nvt_noise_ratio > -1e3) & (nvt_noise_ratio < 1e3)
  print nvt_noise_ratio
else
  echo "nvt_noise_nan = 1"
end

noise v(onvt8) vtap lin 1 10k 10k
let nvt8_noise_ratio = onoise_spectrum^2 / ($per_ohm * $znvt8)
if (nvt8_noise_ratio > -1e3) & (nvt8_noise_ratio < 1e3)
  print nvt8_noise_ratio
else
  echo "nvt8_noise_nan = 1"
end
.endc
.end
