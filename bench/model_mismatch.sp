* -----------------------------------------------------------------------------
* model_mismatch.sp  one mismatch sample of the core's blocks
* -----------------------------------------------------------------------------
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* Amplifier offset, as in model_amp
* The levels and currents follow temperature as the model solved them
* (level_a, level_b, level_eb, level_vbg, level_core_ua, level_i1_ua,
* level_i2_ua), so each temperature is read at the core's own levels.
xbias     vdd 0 pb pc nb nc              bias
xstartup  vdd 0 pb vg nb vbg start       startup
xamp      vdd 0 inp inn vg pb pc nb nc start amp
xfollower vdd vn start vg vbg 0          follower
xrail     vdd 0 pb nb vbg vn vh          rail
xload     t64 0                          gate_load
bcore     vbg 0 i = 1u * v(level_core_ua)
binn      inn 0 v = v(level_b)
bfeed     inp 0 v = v(level_b) - {beta} * (v(vbg) - v(level_vbg))

* PNP pair at the core's currents
bq1   0 ea i = 1u * v(level_i1_ua)
bq2   0 eb i = 1u * v(level_i2_ua)
xpair ea eb 0 pnp_array

* Core resistors at their working voltages
* A and B sit at 0 V here, so the Rp pair carries nothing and the ammeters
* read R1, R2 and R3 alone. A second copy has every node at A's level, so
* only the Rp pair conducts.
br_vbg r_vbg_in 0 v = v(level_vbg) - v(level_a)
vr_vbg r_vbg_in r_vbg dc 0
vr_a   r_a   0 dc 0
vr_b   r_b   0 dc 0
br_eb  r_eb_in 0 v = v(level_eb) - v(level_b)
vr_eb  r_eb_in r_eb dc 0
xrnet  r_vbg r_a r_b r_eb 0 rnet
bp_a   p_in 0 v = v(level_a)
vp_vbg p_in p_vbg dc 0
vp_a   p_in p_a   dc 0
vp_b   p_in p_b   dc 0
vp_eb  p_in p_eb  dc 0
xscale p_vbg p_a p_b p_eb 0 rnet

* String from VBG's level, instance xratio with taps d_t0 to d_t127
bd_vbg d_vbg 0 v = v(level_vbg)

.control
set num_threads=1
option method=gear
optran 0 0 0 100n 150u 0

* One operating point a temperature, the sample's mismatch held. A dc
* sweep of temperature restarts every point from scratch, so it is no
* faster than these three.
foreach celsius -40 27 125
  option temp=$celsius
  op
  let offset = v(inp) - v(inn)
  let dvbe = v(ea) - v(eb)
  let r1 = (v(r_vbg) - v(r_a)) / abs(i(vr_a))
  let r3 = (v(r_b) - v(r_eb)) / abs(i(vr_eb))
  let r2 = (v(r_vbg) - v(r_b)) / (abs(i(vr_vbg)) - abs(i(vr_a)))
  let rp_ratio = i(vp_a) / i(vp_b)
  let ratio = v(d_t64) / v(d_vbg)
  let start_v = v(start)
  echo "sample_point $celsius $&offset $&dvbe $&r1 $&r2 $&r3 $&rp_ratio $&ratio $&start_v"
end
.endc
