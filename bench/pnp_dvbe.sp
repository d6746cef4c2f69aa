pnp_dvbe  delta-VBE of the PNP array at equal emitter currents
* -----------------------------------------------------------------------------
* pnp_dvbe.sp  PNP array delta-VBE against VT ln 8
* -----------------------------------------------------------------------------
.include ../ip/bias.sp
.include ../ip/startup.sp
.include ../ip/pnp_array.sp

* Supply
vsupply vdd 0 {vdd}

* Bias and start-up
* VBG is taken from the supply, so the start-up's core sense stays on and
* it lets go as soon as the bias conducts. There is no follower to lift,
* so VG is tied to VSS.
xbias    vdd 0 pb pc nb nc bias
xstartup vdd 0 pb 0 nb vdd start startup

* Emitter feeds, one unit PB device each
xfeeda ea pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
xfeedb eb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

xpnp ea eb 0 pnp_array

* VT ln 8 at the run's temperature, for the measurement only
bvtln8 vtln8 0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19 * ln(8)

* The operating point comes from a power-up transient from zero (optran,
* Gear), because Newton landed on a false state of the bias with 88 uA per
* feed at one crossing. A feed current far from IB prints no figures.
.control
set num_threads=1
option method=gear
optran 0 0 0 100n 150u 0
op
let ie_ua       = 1e6 * @m.xfeeda.msky130_fd_pr__pfet_g5v0d10v5[id]
let start_v     = v(start)
if (abs(ie_ua) > 0.2) & (abs(ie_ua) < 5) & (start_v < 0.1)
  let dvbe_mv     = 1000 * (v(ea) - v(eb))
  let vt_ln8_mv   = 1000 * v(vtln8)
  let dvbe_ratio  = dvbe_mv / vt_ln8_mv
  let ie_diff_pct = 100 * (@m.xfeeda.msky130_fd_pr__pfet_g5v0d10v5[id] / @m.xfeedb.msky130_fd_pr__pfet_g5v0d10v5[id] - 1)
  print dvbe_mv vt_ln8_mv dvbe_ratio ie_ua ie_diff_pct start_v
else
  echo "pnp_dvbe: the bias is not in its working state, so no figures"
end
.endc
.end
