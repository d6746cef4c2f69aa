top_ramp  overshoot and settling after a supply ramp of {ramp}
* -----------------------------------------------------------------------------
* top_ramp.sp  overshoot and settling after a supply ramp
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

.param ramp=10u
.csparam ramp={ramp}

* Supply through 1 Ohm
vsupply supply 0 pwl(0 0 {ramp} {vdd})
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
save v(vref) v(vdd)

* Run length and step
* The step is a hundredth of the ramp, at most 200 ns, so a 1 us ramp is
* resolved in 10 ns steps and a 1 ms ramp still runs in a few thousand.
let run_after = 100u
let tstop = ramp + run_after
let tmax = ramp / 100
if tmax > 200n
  let tmax = 200n
end
let tstart_final = tstop - 10u
tran $&tmax $&tstop 0 $&tmax uic
write top_ramp.raw v(vref) v(vdd)

* Final value, last 10 us
* A failed meas keeps the value set before it, so each starts from a value
* no passing run can give.
let vout = -1
meas tran vout avg v(vref) from=$&tstart_final to=$&tstop

* Overshoot over the final value
* The peak includes the last 10 us, so it can lie below their average only
* by the measure's rounding. Under a microvolt reads as none, and anything
* lower is printed as it is and fails.
let ramp_overshoot_mv = 1000 * (vecmax(v(vref)) - vout)
if (ramp_overshoot_mv < 0) & (ramp_overshoot_mv > -0.001)
  let ramp_overshoot_mv = 0
end

* Settling to 1 %, counted from the ramp's end
* A final value outside the untrimmed window scores the whole run after the
* ramp, so a reference that never starts fails the row.
let ramp_settle_us = run_after * 1e6
let settled = 0
if (vout > 1.144) & (vout < 1.256)
  let settled = -1
  let error = abs(v(vref) - vout) / vout
  meas tran settled when error=0.01 cross=last
  let ramp_settle_us = (settled - ramp) * 1e6
  if ramp_settle_us < 0
    let ramp_settle_us = 0
  end
end

if (vout < 0) | (settled < 0)
  echo "top_ramp: a measure failed, so no figures"
else
  print vout ramp_overshoot_mv ramp_settle_us
end
.endc
.end
