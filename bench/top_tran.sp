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
xtop  vdd 0 vref vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6 ankor
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(vdd) i(vsupply) v(xtop.xloop.start) v(xtop.xloop.vbg) @r.xtop.xloop.xstartup.xfeed1.x0.rend1[i]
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

print idd_ua startup_ua t_settle_us overshoot_pct
.endc
.end
