* -----------------------------------------------------------------------------
* trim_window.sp  VREF and IBIAS0 over windows of codes from trim.py
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vlogic  logic  0 dc {vddl}
rlogic  logic  vddl 10

rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
rbit4 bit4 trim4 1k
rbit5 bit5 trim5 1k
rbit6 bit6 trim6 1k
ribit0 ibit0 itrim0 1k
ribit1 ibit1 itrim1 1k
ribit2 ibit2 itrim2 1k
ribit3 ibit3 itrim3 1k
ribit4 ibit4 itrim4 1k
ribit5 ibit5 itrim5 1k

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xload vref 0 gate_load

.control
set num_threads=1
option temp=$&trim_temp
save v(vref) v(xtop.xloop.start) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(itrim0) v(itrim1) v(itrim2) v(itrim3) v(itrim4) v(itrim5) i(v.xclients.vout0)
tran 20n $&stop_time 0 100n uic
write trim_window.raw v(vref) v(xtop.xloop.start) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(itrim0) v(itrim1) v(itrim2) v(itrim3) v(itrim4) v(itrim5) i(v.xclients.vout0)
.endc
