shifter_dc  level shifter states, supply current and power-up
* -----------------------------------------------------------------------------
* shifter_dc.sp  level shifter states, idle current and power-up
* -----------------------------------------------------------------------------
.include ../ip/bias.sp
.include ../ip/startup.sp
.include ../ip/rail.sp
.include ../ip/shifter.sp

.param ramp=10u
.csparam logic_half = {vddl/2}
.param pin_high=1.98

* Supplies through 1 Ohm. VDD ramps with VDDL at 0 V, then VDDL rises at
* 20 us and collapses at 60 us while the input is high. From 70 us the
* input is driven to the top of the VDDL range while VDDL stays at 0 V.
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
vlogic  logic  0 pwl(0 0 20u 0 25u {vddl} 60u {vddl} 65u 0)
rlogic  logic  vddl 1

* Input at VDDL levels through 1 kOhm, 5 ns edges
vcode code 0 pwl(0 0 30u 0 30.005u {vddl} 40u {vddl} 40.005u 0 50u 0 50.005u {vddl} 60u {vddl} 65u 0 70u 0 70.005u {pin_high})
rcode code in 1k

* Output high level from the real bias, start-up and rail cells, with VBG
* from a source through a short kit resistor
vstim    stim 0 1.3
xsource  stim vbg 0 sky130_fd_pr__res_high_po_1p41 l=2
xbias    vdd 0 pb pc nb nc           bias
xstartup vdd 0 pb vg nb vbg start    startup
xrail    vdd 0 pb nb vbg vn vh       rail

* Shifter on its own ammeter, so its supply figures leave the rail out
vmeter vdd shifter_vdd 0

* Shifter, each output loaded as by level 0 of the tree
xshift shifter_vdd vh vddl 0 in out outb shifter
cout  out  0 0.5p
coutb outb 0 0.5p

.control
set num_threads=1
save v(out) v(outb) v(in) v(vh) i(vmeter) i(vlogic)
tran 10n 90u 0 50n uic

* Power-up with VDDL at 0 V and the input low
meas tran ramp_out_max_v max v(out) from=0 to=20u
meas tran out_nologic_v find v(out) at=20u
meas tran outb_nologic_v find v(outb) at=20u
meas tran supply_nologic avg i(vmeter) from=18u to=20u

* Input low with VDDL up, the default state
meas tran out_low_v find v(out) at=30u
meas tran outb_low_v find v(outb) at=30u
meas tran supply_low avg i(vmeter) from=28u to=30u
meas tran logic_low avg i(vlogic) from=28u to=30u

* Input high
meas tran out_high_v find v(out) at=40u
meas tran outb_high_v find v(outb) at=40u
meas tran supply_high avg i(vmeter) from=38u to=40u
meas tran logic_high avg i(vlogic) from=38u to=40u

* Input low again, then high, then VDDL and the input collapse together
meas tran out_back_v find v(out) at=50u
meas tran out_dropped_v find v(out) at=80u
meas tran outb_dropped_v find v(outb) at=80u
meas tran supply_dropped avg i(vmeter) from=78u to=80u

* Input driven high with VDDL at 0 V
meas tran out_pin_nologic_v max v(out) from=70u to=90u
meas tran outb_pin_nologic_v find v(outb) at=90u

* Delays from the input's mid-swing to the output's, whose high level is VH
meas tran vh_v find v(vh) at=30u
let out_half = vh_v / 2
meas tran rise_s trig v(in) val=$&logic_half rise=1 targ v(out) val=$&out_half rise=1
meas tran fall_s trig v(in) val=$&logic_half fall=1 targ v(out) val=$&out_half fall=1

* A failed measure leaves its vector undefined, so the lines below stop the
* run with an error rather than print a stale figure.
let idd_nologic_na = supply_nologic * 1e9
let idd_low_na = supply_low * 1e9
let iddl_low_na = -logic_low * 1e9
let idd_high_na = supply_high * 1e9
let iddl_high_na = -logic_high * 1e9
let idd_dropped_na = supply_dropped * 1e9
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
print ramp_out_max_v out_nologic_v outb_nologic_v idd_nologic_na
print out_low_v outb_low_v idd_low_na iddl_low_na
print out_high_v outb_high_v idd_high_na iddl_high_na
print out_back_v out_dropped_v outb_dropped_v idd_dropped_na rise_ns fall_ns
print out_pin_nologic_v outb_pin_nologic_v vh_v
.endc
.end
