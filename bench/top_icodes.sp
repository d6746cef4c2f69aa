top_icodes  IBIAS0 at every current trim code
* -----------------------------------------------------------------------------
* top_icodes.sp  output current against the current trim code
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include code_pins.sp
.include gate_load.sp

* Supply, 10 us ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* ITRIM pins, counting up from code -32 at 60 us, 10 us a code
* Bits 0 to 4 run as a binary counter and the sign bit falls at code 0.
* The sinks' gate line settles with a time constant near 1 us after a code
* change, so each code is held for 10 us and read over its last microsecond.
vbit0 bit0 0 pulse(0 {vddl} 70u 5n 5n 9.995u 20u)
vbit1 bit1 0 pulse(0 {vddl} 80u 5n 5n 19.995u 40u)
vbit2 bit2 0 pulse(0 {vddl} 100u 5n 5n 39.995u 80u)
vbit3 bit3 0 pulse(0 {vddl} 140u 5n 5n 79.995u 160u)
vbit4 bit4 0 pulse(0 {vddl} 220u 5n 5n 159.995u 320u)
vbit5 bit5 0 pulse({vddl} 0 380u 5n 5n 1 2)
rbit0 bit0 itrim0 1k
rbit1 bit1 itrim1 1k
rbit2 bit2 itrim2 1k
rbit3 bit3 itrim3 1k
rbit4 bit4 itrim4 1k
rbit5 bit5 itrim5 1k

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xload vref 0 gate_load

.control
set num_threads=1
save v(xtop.xloop.start) v(itrim0) v(itrim1) v(itrim2) v(itrim3) v(itrim4) v(itrim5) i(v.xclients.vout0)
tran 20n 700u 0 100n uic
write top_icodes.raw v(xtop.xloop.start) v(itrim0) v(itrim1) v(itrim2) v(itrim3) v(itrim4) v(itrim5) i(v.xclients.vout0)
.endc
.end
