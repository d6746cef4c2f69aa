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

* One power-up a temperature, as top_tc runs them but shorter. The grid is
* coarser than top_tc's, with 27 C on it for the search's own point and
* points either side of the curve's peak near 35 C.
let temperature = vector(7)
let vref_v = vector(7)
let vs_v = vector(7)
let point = 0
option reltol=1e-5
save v(vref) v(xtop.xloop.start)
foreach celsius -40 -10 27 45 70 100 125
  option temp=$celsius
  tran 100n 55u 0 500n uic
  meas tran vref_avg avg v(vref) from=45u to=55u
  meas tran vs_end find v(xtop.xloop.start) at=55u
  let temperature[point] = $celsius
  let vref_v[point] = vref_avg
  let vs_v[point] = vs_end
  let point = point + 1
  destroy $curplot
end
setplot const
write trim_curve.raw temperature vref_v vs_v
.endc
