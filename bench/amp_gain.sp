amp_gain  amplifier DC gain in the reference loop
* -----------------------------------------------------------------------------
* amp_gain.sp  amplifier DC gain into the follower gate
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

* Reference with a signal source in series with the amplifier's inverting
* input, wrapped so that the bench reaches its inner nets. The loop stays
* closed, and the gain is read across the amplifier's own input and output.
.subckt ankor_gain VDD VSS VREF IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5
xloop   VDD VSS VREF VG VG INN B IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5 ankor_loop
vsignal INN B dc 0 ac 1
.ends ankor_gain

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor_gain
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
  let foldp_v = v(xtop.xloop.xamp.foldp)
  let foldn_v = v(xtop.xloop.xamp.foldn)
  print foldp_v foldn_v

  * Gain from the differential input to OUT at 1 Hz
  ac lin 1 1 1
  let gain_db = db(v(xtop.vg) / (v(xtop.xloop.a) - v(xtop.inn)))
  print gain_db
else
  echo "amp_gain: no working operating point, so no figures"
end
.endc
.end
