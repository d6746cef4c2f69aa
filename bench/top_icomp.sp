top_icomp  IBIAS0 over its pin voltage and over the supply
* -----------------------------------------------------------------------------
* top_icomp.sp  output current compliance, pin voltage and supply
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include code_pins.sp
.include gate_load.sp

* Supply
* 10 us ramp to the corner's supply for the pin staircase, then from 150 us
* a staircase over the supply range with 1 us edges, 20 us a level.
vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 151u 2.7 171u 2.7 172u 3.0 192u 3.0
+ 193u 3.3 213u 3.3 214u 3.6 240u 3.6)
rsupply supply vdd 1

* IBIAS0 pin
* Held by a source through an ammeter, from 0.5 V up to the supply in five
* steps of 1 us, 15 us a level, then back to 0.5 V for the supply staircase.
vpin pin 0 pwl(0 0.5 75u 0.5 76u 1.0 90u 1.0 91u 1.5 105u 1.5 106u 2.0 120u 2.0
+ 121u 2.5 135u 2.5 136u {vdd} 148u {vdd} 149u 0.5 240u 0.5)
vammeter pin ibias0 dc 0

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients spare ibias1 ibias2 ibias3 0 clients supply={vdd}
xload vref 0 gate_load

.control
set num_threads=1
save v(xtop.xloop.start) i(vammeter) v(pin) v(vdd)
tran 50n 240u 0 200n uic
write top_icomp.raw i(vammeter) v(pin) v(vdd)

* Each level read over its last 2 us
meas tran pin05 avg i(vammeter) from=73u to=75u
meas tran pin10 avg i(vammeter) from=88u to=90u
meas tran pin15 avg i(vammeter) from=103u to=105u
meas tran pin20 avg i(vammeter) from=118u to=120u
meas tran pin25 avg i(vammeter) from=133u to=135u
meas tran pintop avg i(vammeter) from=146u to=148u
meas tran vdd27 avg i(vammeter) from=169u to=171u
meas tran vdd30 avg i(vammeter) from=190u to=192u
meas tran vdd33 avg i(vammeter) from=211u to=213u
meas tran vdd36 avg i(vammeter) from=238u to=240u
meas tran vs_v find v(xtop.xloop.start) at=240u

let pins = vector(6)
let pins[0] = pin05
let pins[1] = pin10
let pins[2] = pin15
let pins[3] = pin20
let pins[4] = pin25
let pins[5] = pintop
let supplies = vector(4)
let supplies[0] = vdd27
let supplies[1] = vdd30
let supplies[2] = vdd33
let supplies[3] = vdd36
let ibias0_ua = pin05 * 1e6
let icomp_pin_pct = 100 * (vecmax(pins) - vecmin(pins)) / mean(pins)
let icomp_vdd_pct = 100 * (vecmax(supplies) - vecmin(supplies)) / mean(supplies)

* Both spans are judged by one row
if (ibias0_ua > 0.5) & (vs_v < 0.1)
  let iout_compliance_pct = icomp_pin_pct
  print ibias0_ua iout_compliance_pct icomp_pin_pct
  let iout_compliance_pct = icomp_vdd_pct
  print iout_compliance_pct icomp_vdd_pct
else
  echo "top_icomp: the reference did not settle with IBIAS0 flowing, so no figures"
end
.endc
.end
