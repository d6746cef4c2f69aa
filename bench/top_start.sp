top_start  start-up with an amplifier input offset
* -----------------------------------------------------------------------------
* top_start.sp  start-up after a 10 us ramp with offset {vos}
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

.param vos=0

* Supply, 10 us ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* Reference with an input offset in series with the inverting input
xtop  vdd 0 vref vg vg inn b ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor_loop
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
voffset b inn dc {vos}
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(xtop.start)
tran 50n 150u 0 200n uic
meas tran vout avg v(vref) from=140u to=150u
meas tran vs_v find v(xtop.start) at=150u

* Settling, scored as in top_tran
let final = v(vref)[length(v(vref)) - 1]
let error = abs(v(vref) - final) / final
let t_settle_us = 150
if (final > 1.144) & (final < 1.256)
  meas tran settled when error=0.01 cross=last
  let t_settle_us = settled * 1e6
end
print t_settle_us
.endc
.end
