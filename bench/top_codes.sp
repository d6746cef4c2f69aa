top_codes  VREF at every trim code
* -----------------------------------------------------------------------------
* top_codes.sp  VREF against the trim code, all 128 codes
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp

* Supply, 10 us ramp through 1 Ohm, and the logic supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vlogic  logic  0 dc {vddl}
rlogic  logic  vddl 10

* Code pins, counting up from code -64 at 60 us, 2 us a code
* Bits 0 to 5 run as a binary counter and the sign bit falls at code 0.
* Edges of 5 ns through 1 kOhm, as a logic cell drives them.
vbit0 bit0 0 pulse(0 {vddl} 62u 5n 5n 1.995u 4u)
vbit1 bit1 0 pulse(0 {vddl} 64u 5n 5n 3.995u 8u)
vbit2 bit2 0 pulse(0 {vddl} 68u 5n 5n 7.995u 16u)
vbit3 bit3 0 pulse(0 {vddl} 76u 5n 5n 15.995u 32u)
vbit4 bit4 0 pulse(0 {vddl} 92u 5n 5n 31.995u 64u)
vbit5 bit5 0 pulse(0 {vddl} 124u 5n 5n 63.995u 128u)
vbit6 bit6 0 pulse({vddl} 0 188u 5n 5n 1 2)
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
rbit4 bit4 trim4 1k
rbit5 bit5 trim5 1k
rbit6 bit6 trim6 1k

xtop  vdd 0 vref vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6 ankor
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(xtop.xloop.start)
tran 20n 316u 0 100n uic

* VREF over the last 0.5 us of each code, from code -64 up
let code = vector(128) - 64
let vref_v = vector(128)
let index = 0
while index < 128
  let from = 60u + 2u * index + 1.5u
  let to = from + 0.5u
  meas tran vcode avg v(vref) from=$&from to=$&to
  let vref_v[index] = vcode
  let code_now = index - 64
  echo "code_point $&code_now $&vcode"
  let index = index + 1
end
meas tran vs_v find v(xtop.xloop.start) at=316u

* Ends of the range and the steps between neighbouring codes
let steps = vref_v[1,127] - vref_v[0,126]
let trim_low_v = vref_v[0]
let trim_zero_v = vref_v[64]
let trim_high_v = vref_v[127]
let step_max_mv = vecmax(steps) * 1000
let step_min_mv = vecmin(steps) * 1000
print trim_low_v trim_zero_v trim_high_v step_max_mv step_min_mv
.endc
.end
