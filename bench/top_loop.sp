top_loop  loop gain by Tian's method at the follower gate
* -----------------------------------------------------------------------------
* top_loop.sp  reference loop phase margin
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp
.param run=0

* Reference with the loop probe between the amplifier output and the
* follower gate, wrapped so that the bench reaches its inner nets
.subckt ankor_probed VDD VSS VREF IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5
xloop  VDD VSS VREF OUT VG B B IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5 ankor_loop
vprobe OUT VG dc 0 ac {1 - run}
iprobe 0 OUT dc 0 ac {run}
.ends ankor_probed

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor_probed
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xload vref 0 gate_load

* The operating point comes from a 150 us power-up transient from zero
* (optran), since Newton from node sets lands on the zero-current state
* at some crossings. It integrates by Gear, because trapezoidal ringing
* leaves capacitive currents in the devices' stored operating point, and
* the PNPs' 1/f noise then changed by half between runs.
.control
set num_threads=1
option method=gear
optran 0 0 0 100n 150u 0
op
let vs = v(xtop.xloop.start)
if (v(vref) > 1.144) & (v(vref) < 1.256) & (vs < 0.1)
  * Follower operating point, both devices
  let follower_vgs_v = v(xtop.vg) - v(xtop.xloop.vbg)
  let follower_gm_us = (@m.xtop.xloop.xfollower.xm1.msky130_fd_pr__nfet_05v0_nvt[gm] + @m.xtop.xloop.xfollower.xm2.msky130_fd_pr__nfet_05v0_nvt[gm]) * 1e6
  let follower_gmbs_us = (@m.xtop.xloop.xfollower.xm1.msky130_fd_pr__nfet_05v0_nvt[gmbs] + @m.xtop.xloop.xfollower.xm2.msky130_fd_pr__nfet_05v0_nvt[gmbs]) * 1e6
  print follower_vgs_v follower_gm_us follower_gmbs_us

  * Fold node margin above the sinks' saturation edge
  * The sinks are drawn, so their edge is read as the node below each upper
  * sink plus the vdsat of the bias cell's NB diode, which runs at the
  * sinks' current density on the same gate and stays schematic.
  let sink_vdsat = @m.xtop.xloop.xbias.xnbtop.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin_p = v(xtop.xloop.xamp.foldp) - v(xtop.xloop.xamp.sinkp) - sink_vdsat
  let margin_n = v(xtop.xloop.xamp.foldn) - v(xtop.xloop.xamp.sinkn) - sink_vdsat
  let fold_margin_mv = 1000 * margin_p
  if margin_n < margin_p
    let fold_margin_mv = 1000 * margin_n
  end
  print fold_margin_mv

  * Voltage injection, then current injection
  ac dec 20 1 100meg
  let vout_v = v(xtop.out)
  let iprobe_v = i(v.xtop.vprobe)
  alterparam run=1
  reset
  option method=gear
  optran 0 0 0 100n 150u 0
  ac dec 20 1 100meg
  let vout_i = v(xtop.out)
  let iprobe_i = i(v.xtop.vprobe)
  let loop = -1 / (1 - 1 / (2 * (ac1.iprobe_v * vout_i - ac1.vout_v * iprobe_i) + ac1.vout_v + iprobe_i))
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  write top_loop.raw loop_db loop_deg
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
