top_iiso  VREF and IBIAS1 while IBIAS0 steps or is left open
* -----------------------------------------------------------------------------
* top_iiso.sp  output isolation, IBIAS0 stepped and opened
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include code_pins.sp
.include gate_load.sp

* Supply, 10 us ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* IBIAS0 pin
* 0.5 V, a 100 ns edge up to the supply at 80 us and back at 110 us, then
* the pin is opened at 140 us by a bench switch. The pin's own stack then
* collapses and draws its channel charge from the sinks' gate line, which
* dips the other outputs for a few microseconds. A pin left open is judged
* once settled, from 160 us.
vpin pin 0 pwl(0 0.5 80u 0.5 80.1u {vdd} 110u {vdd} 110.1u 0.5)
vopen open 0 pwl(0 1 140u 1 140.1u 0)
spin pin ibias0 open 0 pinswitch
.model pinswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients spare ibias1 ibias2 ibias3 0 clients supply={vdd}
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(xtop.xloop.start) i(v.xclients.vout1)
tran 20n 170u 0 50n uic

* Reference values over 10 us before the first edge, the widest excursions
* through both edges, and the settled values with the pin open
meas tran vref_base avg v(vref) from=70u to=80u
meas tran vref_high max v(vref) from=80u to=140u
meas tran vref_low min v(vref) from=80u to=140u
meas tran vref_open avg v(vref) from=160u to=170u
meas tran ibias1_base avg i(v.xclients.vout1) from=70u to=80u
meas tran ibias1_high max i(v.xclients.vout1) from=80u to=140u
meas tran ibias1_low min i(v.xclients.vout1) from=80u to=140u
meas tran ibias1_open avg i(v.xclients.vout1) from=160u to=170u
meas tran ibias1_dip min i(v.xclients.vout1) from=140u to=160u
meas tran vs_v find v(xtop.xloop.start) at=170u

let vref_up = vref_high - vref_base
let vref_down = vref_base - vref_low
let ibias1_up = ibias1_high - ibias1_base
let ibias1_down = ibias1_base - ibias1_low
let iiso_step_vref_mv = 500 * (vref_up + vref_down + abs(vref_up - vref_down))
let iiso_step_ibias1_pct = 50 * (ibias1_up + ibias1_down + abs(ibias1_up - ibias1_down)) / ibias1_base
let iiso_open_vref_mv = 1000 * abs(vref_open - vref_base)
let iiso_open_ibias1_pct = 100 * abs(ibias1_open - ibias1_base) / ibias1_base
let iiso_open_dip_pct = 100 * (ibias1_base - ibias1_dip) / ibias1_base
let ibias1_ua = ibias1_base * 1e6

* Each row judges the edges and the open pin, printed under one name
if (vref_base > 1.144) & (vref_base < 1.256) & (vs_v < 0.1) & (ibias1_ua > 0.5)
  let iiso_vref_mv = iiso_step_vref_mv
  let iiso_ibias1_pct = iiso_step_ibias1_pct
  print iiso_vref_mv iiso_ibias1_pct iiso_step_vref_mv iiso_step_ibias1_pct
  let iiso_vref_mv = iiso_open_vref_mv
  let iiso_ibias1_pct = iiso_open_ibias1_pct
  print iiso_vref_mv iiso_ibias1_pct iiso_open_vref_mv iiso_open_ibias1_pct iiso_open_dip_pct ibias1_ua
else
  echo "top_iiso: the reference did not settle with IBIAS1 flowing, so no figures"
end
.endc
.end
