top_mc  output and amplifier offset under mismatch
* -----------------------------------------------------------------------------
* top_mc.sp  one mismatch sample of the output and loop offset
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

* Each sample powers up through its own start-up, as silicon does. A DC
* solve from fixed node sets diverges on some samples at ss_cold, where the
* res_xhigh_po strings lead Newton far outside the rails. The tight
* tolerance holds the offset, a difference of two nodes near 0.7 V.
option reltol=1e-5
save v(vref) v(xtop.xloop.a) v(xtop.b) v(xtop.xloop.start)
tran 100n 100u 0 500n uic

let offset = v(xtop.xloop.a) - v(xtop.b)
meas tran vref_v avg v(vref) from=90u to=100u
meas tran offset_v avg offset from=90u to=100u
meas tran vs_v find v(xtop.xloop.start) at=100u
let vout_mv = vref_v * 1000
let vos_mv = offset_v * 1000
print vout_mv vos_mv
.endc
.end
