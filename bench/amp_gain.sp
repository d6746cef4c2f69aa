amp_gain  amplifier DC gain in the reference loop
* -----------------------------------------------------------------------------
* amp_gain.sp  amplifier DC gain into the follower gate
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include working_point.sp

* Reference with the amplifier's inverting input fed from B through a choke,
* wrapped so that its nets carry the names of the node sets. The choke is a
* bench element only. It closes the loop at DC and leaves INN to the signal
* at 1 Hz, below the amplifier's dominant pole.
.subckt ankor_gain VDD VSS VREF INN
xloop  VDD VSS VREF VG VG INN B ankor_loop
lchoke B INN 1e9
.ends ankor_gain

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
xtop  vdd 0 vref inn ankor_gain
xload vref 0 gate_load

* Signal into INN
vsignal signal 0 dc 0 ac 1
csignal signal inn 1

.control
set num_threads=1
op
let vs = v(xtop.xloop.start)
if (v(vref) > 1.144) & (v(vref) < 1.256) & (vs < 0.1)
  let foldp_v = v(xtop.xloop.xamp.foldp)
  let foldn_v = v(xtop.xloop.xamp.foldn)
  print foldp_v foldn_v

  * Gain from the differential input to OUT at 1 Hz
  ac lin 1 1 1
  let gain_db = db(v(xtop.vg) / (v(xtop.xloop.a) - v(inn)))
  print gain_db
else
  echo "amp_gain: no working operating point, so no figures"
end
.endc
.end
