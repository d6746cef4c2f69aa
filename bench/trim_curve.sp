* -----------------------------------------------------------------------------
* trim_curve.sp  trimmed VREF and IBIAS against temperature
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code={icode}
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code={code}
xload vref 0 gate_load

.control
set num_threads=1

* One power-up a temperature, as top_tc runs them but shorter. The grid is
* coarser than top_tc's, with 27 C on it for the search's own point and
* points either side of the curve's peak near 35 C. The outputs' gate line
* settles after VREF, so every figure is read over the last 10 us of a
* longer power-up.
let temperature = vector(7)
let vref_v = vector(7)
let vs_v = vector(7)
let ibias0_a = vector(7)
let ibias1_a = vector(7)
let ibias2_a = vector(7)
let ibias3_a = vector(7)
let point = 0
option reltol=1e-5
save v(vref) v(xtop.xloop.start) i(v.xclients.vout0) i(v.xclients.vout1) i(v.xclients.vout2) i(v.xclients.vout3)
foreach celsius -40 -10 27 45 70 100 125
  option temp=$celsius
  tran 100n $&curve_time 0 500n uic
  meas tran vref_avg avg v(vref) from=$&read_from to=$&curve_time
  let vs_end = v(xtop.xloop.start)[length(time) - 1]
  meas tran ibias0_avg avg i(v.xclients.vout0) from=$&read_from to=$&curve_time
  meas tran ibias1_avg avg i(v.xclients.vout1) from=$&read_from to=$&curve_time
  meas tran ibias2_avg avg i(v.xclients.vout2) from=$&read_from to=$&curve_time
  meas tran ibias3_avg avg i(v.xclients.vout3) from=$&read_from to=$&curve_time
  let temperature[point] = $celsius
  let vref_v[point] = vref_avg
  let vs_v[point] = vs_end
  let ibias0_a[point] = ibias0_avg
  let ibias1_a[point] = ibias1_avg
  let ibias2_a[point] = ibias2_avg
  let ibias3_a[point] = ibias3_avg
  let point = point + 1
  destroy $curplot
end
setplot const
write trim_curve.raw temperature vref_v vs_v ibias0_a ibias1_a ibias2_a ibias3_a
.endc
