top_loop  loop gain by Tian's method at the follower gate
* -----------------------------------------------------------------------------
* top_loop.sp  reference loop phase margin
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.param run=0

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
xtop  vdd 0 vref out vg b b ankor_loop
xload vref 0 gate_load

* Probe, amplifier output (out) to follower gate (vg)
vprobe out vg dc 0 ac {1 - run}
iprobe 0 out dc 0 ac {run}

.nodeset v(xtop.vbg)=1.23 v(vref)=1.2 v(xtop.a)=0.7 v(b)=0.7 v(xtop.eb)=0.646
+ v(out)=1.5 v(vg)=1.5

.control
set num_threads=1
op
let vs = v(xtop.start)
if (v(vref) > 1.144) & (v(vref) < 1.256) & (vs < 0.1)
  * Follower operating point, both devices
  let follower_vgs_v = v(vg) - v(xtop.vbg)
  let follower_gm_us = (@m.xtop.xfollower.xm1.msky130_fd_pr__nfet_05v0_nvt[gm] + @m.xtop.xfollower.xm2.msky130_fd_pr__nfet_05v0_nvt[gm]) * 1e6
  let follower_gmbs_us = (@m.xtop.xfollower.xm1.msky130_fd_pr__nfet_05v0_nvt[gmbs] + @m.xtop.xfollower.xm2.msky130_fd_pr__nfet_05v0_nvt[gmbs]) * 1e6
  print follower_vgs_v follower_gm_us follower_gmbs_us

  * Voltage injection, then current injection
  ac dec 20 1 100meg
  let vout_v = v(out)
  let iprobe_v = i(vprobe)
  alterparam run=1
  reset
  ac dec 20 1 100meg
  let vout_i = v(out)
  let iprobe_i = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (ac1.iprobe_v * vout_i - ac1.vout_v * iprobe_i) + ac1.vout_v + iprobe_i))
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=ugf_hz
  meas ac dc_gain_db find loop_db at=1
  let pm_deg = 180 + phase_deg
  print pm_deg
else
  echo "top_loop: no working operating point, so no figures"
end
.endc
.end
