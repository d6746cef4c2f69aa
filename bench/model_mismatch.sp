* -----------------------------------------------------------------------------
* model_mismatch.sp  one mismatch sample of the core's blocks
* -----------------------------------------------------------------------------
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* Amplifier offset, as in model_amp
xbias     vdd 0 pb pc nb nc              bias
xstartup  vdd 0 pb vg nb vbg start       startup
xamp      vdd 0 inp inn vg pb pc nb nc start amp
xfollower vdd vg vbg 0                   follower
xload     t64 0                          gate_load
icore     vbg 0 dc {core}
vinn      inn 0 dc {level_b}
bfeed     inp 0 v = {level_b} - {beta} * (v(vbg) - {level_vbg})

* PNP pair at the core's currents
iq1   0 ea dc {i1}
iq2   0 eb dc {i2}
xpair ea eb 0 pnp_array

* Core resistors at their working voltages
* A and B sit at 0 V here, so the Rp pair carries nothing and the ammeters
* read R1, R2 and R3 alone. A second copy has every node at A's level, so
* only the Rp pair conducts.
vr_vbg r_vbg 0 dc {level_vbg - level_a}
vr_a   r_a   0 dc 0
vr_b   r_b   0 dc 0
vr_eb  r_eb  0 dc {level_eb - level_b}
xrnet  r_vbg r_a r_b r_eb 0 rnet
vp_vbg p_vbg 0 dc {level_a}
vp_a   p_a   0 dc {level_a}
vp_b   p_b   0 dc {level_a}
vp_eb  p_eb  0 dc {level_a}
xscale p_vbg p_a p_b p_eb 0 rnet

* String from a fixed VBG, instance xratio with taps d_t0 to d_t127
vd_vbg d_vbg 0 dc {level_vbg}

.control
set num_threads=1
option method=gear
optran 0 0 0 100n 150u 0
op
let offset = v(inp) - v(inn)
let dvbe = v(ea) - v(eb)
let r1 = (v(r_vbg) - v(r_a)) / abs(i(vr_a))
let r3 = (v(r_b) - v(r_eb)) / abs(i(vr_eb))
let r2 = (v(r_vbg) - v(r_b)) / (abs(i(vr_vbg)) - abs(i(vr_a)))
let rp_ratio = i(vp_a) / i(vp_b)
let ratio = v(d_t64) / v(d_vbg)
let start_v = v(start)
echo "sample_point $&offset $&dvbe $&r1 $&r2 $&r3 $&rp_ratio $&ratio $&start_v"
.endc
