* -----------------------------------------------------------------------------
* model_top.sp  whole reference as top_tran runs it
* -----------------------------------------------------------------------------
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
save v(vref) v(xtop.xloop.start)
tran 50n 150u 0 200n uic
meas tran vout avg v(vref) from=140u to=150u
meas tran start_v find v(xtop.xloop.start) at=150u
echo "top_point $&vout $&start_v"
.endc
