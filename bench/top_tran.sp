top_tran  start-up and settling after a 10 us supply ramp
* -----------------------------------------------------------------------------
* top_tran.sp  start-up, settling and supply current
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

* Supply, 10 us ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* Reference and load
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(vdd) i(vsupply) v(xtop.xloop.start) v(xtop.xloop.vbg) @r.xtop.xloop.xstartup.xfeed1.x0.rend1[i]
+ i(v.xclients.vout0)
tran 50n 150u 0 200n uic
write top_tran.raw v(vref) v(vdd) v(xtop.xloop.start) v(xtop.xloop.vbg)

* Final values, last 10 us
meas tran vout avg v(vref) from=140u to=150u
meas tran supply_a avg i(vsupply) from=140u to=150u
meas tran vs_v find v(xtop.xloop.start) at=150u
meas tran vbg_v find v(xtop.xloop.vbg) at=150u
meas tran startup_a avg @r.xtop.xloop.xstartup.xfeed1.x0.rend1[i] from=140u to=150u
let idd_ua = -supply_a * 1e6
let startup_ua = abs(startup_a) * 1e6

* Settling: last time VREF lies outside 1 % of its final value. A final
* value outside the untrimmed window scores the whole run, so a reference
* that never starts, or settles at a wrong level, fails the row.
let final = v(vref)[length(v(vref)) - 1]
let error = abs(v(vref) - final) / final
let t_settle_us = 150
if (final > 1.144) & (final < 1.256)
  meas tran settled when error=0.01 cross=last
  let t_settle_us = settled * 1e6
end

* Start-up overshoot of VREF over its final value
let overshoot_pct = 100 * (vecmax(v(vref)) - final) / final

* Current output: IBIAS0's settling to 1 % and its peak over the final value
meas tran ibias0_final avg i(v.xclients.vout0) from=140u to=150u
let ibias0 = i(v.xclients.vout0)
let ibias0_ua = ibias0_final * 1e6
let ierror = abs(ibias0 - ibias0_final) / ibias0_final
let iout_settle_us = 150
if ibias0_ua > 0.5
  meas tran isettled when ierror=0.01 cross=last
  let iout_settle_us = isettled * 1e6
end
let iout_overshoot_pct = 100 * (vecmax(ibias0) - ibias0_final) / ibias0_final

print idd_ua startup_ua t_settle_us overshoot_pct ibias0_ua iout_settle_us iout_overshoot_pct
.endc
.end
