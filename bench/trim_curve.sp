* -----------------------------------------------------------------------------
* trim_curve.sp  trimmed VREF against temperature at code {code}
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

xtop  vdd 0 vref vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6 ankor
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code={code}
xload vref 0 gate_load

.control
set num_threads=1

* One power-up a temperature, as top_tc runs them
let temperature = vector(13)
let vref_v = vector(13)
let vs_v = vector(13)
let point = 0
option reltol=1e-5
save v(vref) v(xtop.xloop.start)
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$celsius
  tran 100n 80u 0 500n uic
  meas tran vref_avg avg v(vref) from=70u to=80u
  meas tran vs_end find v(xtop.xloop.start) at=80u
  let temperature[point] = $celsius
  let vref_v[point] = vref_avg
  let vs_v[point] = vs_end
  let point = point + 1
  destroy $curplot
end
setplot const
write trim_curve.raw temperature vref_v vs_v
.endc
