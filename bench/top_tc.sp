top_tc  output against temperature, -40 to 125 C
* -----------------------------------------------------------------------------
* top_tc.sp  temperature sweep for the box-method coefficient
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

* Supply, 10 us ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xload vref 0 gate_load

.control
set num_threads=1
let temperature = vector(34) * 5 - 40
let vref_v = vector(34)
let vs_v = vector(34)
let point = 0

* One power-up a temperature, read 70 to 80 us after the ramp starts. DC
* solves from fixed node sets land on false states at the cold end, where
* the res_xhigh_po strings lead Newton far outside the rails. Each run
* starts from zero (uic), as a power-up does, because even the operating
* point at zero supply can land on such a state.
option reltol=1e-5
save v(vref) v(xtop.xloop.start)
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius
  tran 100n 80u 0 500n uic
  meas tran vref_avg avg v(vref) from=70u to=80u
  meas tran vs_end find v(xtop.xloop.start) at=80u
  let vref_v[point] = vref_avg
  let vs_v[point] = vs_end
  let point = point + 1
  destroy $curplot
end
setplot const
write top_tc.raw temperature vref_v vs_v
.endc
.end
