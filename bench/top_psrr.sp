top_psrr  supply rejection, DC to 1 MHz
* -----------------------------------------------------------------------------
* top_psrr.sp  supply rejection at DC and 100 kHz
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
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
  ac dec 10 0.1 1meg
  write top_psrr.raw v(vref)
  meas ac gain_dc find vdb(vref) at=0.1
  meas ac gain_100k find vdb(vref) at=100k
  let psrr_dc_db = -gain_dc
  let psrr_100k_db = -gain_100k
  print psrr_dc_db psrr_100k_db
else
  echo "top_psrr: no working operating point, so no figures"
end
.endc
.end
