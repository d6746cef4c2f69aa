top_codes  VREF at every trim code
* -----------------------------------------------------------------------------
* top_codes.sp  VREF against the trim code, all 128 codes
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include code_pins.sp
.include gate_load.sp

* Supply, 10 us ramp through 1 Ohm, and the logic supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vlogic  logic  0 dc {vddl}
rlogic  logic  vddl 10

* Code pins, counting up from code -64 at 60 us, 5 us a code
* Bits 0 to 5 run as a binary counter and the sign bit falls at code 0.
* Edges of 5 ns through 1 kOhm, as a logic cell drives them. A code
* change swings VREF through other taps for a moment, and the 10 pF
* load then settles through the string's own resistance, so each code
* is held for 5 us. The post script reads each code from the pins and
* VREF over the last microsecond that the code is held.
vbit0 bit0 0 pulse(0 {vddl} 65u 5n 5n 4.995u 10u)
vbit1 bit1 0 pulse(0 {vddl} 70u 5n 5n 9.995u 20u)
vbit2 bit2 0 pulse(0 {vddl} 80u 5n 5n 19.995u 40u)
vbit3 bit3 0 pulse(0 {vddl} 100u 5n 5n 39.995u 80u)
vbit4 bit4 0 pulse(0 {vddl} 140u 5n 5n 79.995u 160u)
vbit5 bit5 0 pulse(0 {vddl} 220u 5n 5n 159.995u 320u)
vbit6 bit6 0 pulse({vddl} 0 380u 5n 5n 1 2)
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
rbit4 bit4 trim4 1k
rbit5 bit5 trim5 1k
rbit6 bit6 trim6 1k

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(xtop.xloop.start) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 20n 700u 0 100n uic
write top_codes.raw v(vref) v(xtop.xloop.start) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end
