top_pins  code pins driven high while VDDL is absent
* -----------------------------------------------------------------------------
* top_pins.sp  VREF and IBIAS0 with code pins high, VDDL at 0 V
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

.param pin_high=1.98

* Supply, 10 us ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* Reference at code 0, its code pins on VDDL
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xload vref 0 gate_load

* Second reference, VDDL at 0 V and every pin held high through 1 kOhm
xfree vdd 0 free_vref free_ibias0 free_ibias1 free_ibias2 free_ibias3 free_vddl
+ free0 free1 free2 free3 free4 free5 free6 ifree0 ifree1 ifree2 ifree3 ifree4 ifree5 ankor
xfreeclients free_ibias0 free_ibias1 free_ibias2 free_ibias3 0 clients supply={vdd}
xlogic free_vddl 0 idle0 idle1 idle2 idle3 idle4 idle5 idle6 code_pins supply=0 code=0
vpins pins 0 dc {pin_high}
rpin0 pins free0 1k
rpin1 pins free1 1k
rpin2 pins free2 1k
rpin3 pins free3 1k
rpin4 pins free4 1k
rpin5 pins free5 1k
rpin6 pins free6 1k
ripin0 pins ifree0 1k
ripin1 pins ifree1 1k
ripin2 pins ifree2 1k
ripin3 pins ifree3 1k
ripin4 pins ifree4 1k
ripin5 pins ifree5 1k
xfreeload free_vref 0 gate_load

.control
set num_threads=1
save v(vref) v(free_vref) v(free_vddl) i(v.xclients.vout0) i(v.xfreeclients.vout0)
tran 50n 150u 0 200n uic
write top_pins.raw v(vref) v(free_vref) v(free_vddl) i(v.xclients.vout0) i(v.xfreeclients.vout0)

* Final values, last 10 us
let vout = -1
let vout_free = -1
meas tran vout avg v(vref) from=140u to=150u
meas tran vout_free avg v(free_vref) from=140u to=150u
let pins_shift_mv = 1000 * (vout_free - vout)
let iout = 0
let iout_free = 0
meas tran iout avg i(v.xclients.vout0) from=140u to=150u
meas tran iout_free avg i(v.xfreeclients.vout0) from=140u to=150u
let ipins_shift_pct = 100 * (iout_free - iout) / iout

if (vout > 1.144) & (vout < 1.256) & (vout_free > 0) & (iout > 0.5u)
  print pins_shift_mv ipins_shift_pct
else
  echo "top_pins: the reference at code 0 did not settle, so no figures"
end
.endc
.end
