top_line  VREF through supply edges between 2.7 and 3.6 V
* -----------------------------------------------------------------------------
* top_line.sp  VREF through fast supply edges inside the range
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

.param edge=1u
.csparam edge={edge}

* Supply through 1 Ohm
* Start-up at the corner's supply, a slow move to 2.7 V by 50 us, then an
* edge up to 3.6 V at 80 us and back down to 2.7 V 150 us later, each held
* long enough to settle.
.param rise_at=80u
.param fall_at={rise_at + edge + 150u}
.param stop_at={fall_at + edge + 150u}
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
.csparam stop_at={stop_at}
vsupply supply 0 pwl(0 0 10u {vdd} 20u {vdd} 50u 2.7 {rise_at} 2.7 {rise_at + edge} 3.6 {fall_at} 3.6 {fall_at + edge} 2.7 {stop_at} 2.7)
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
save v(vref) v(vdd) v(xtop.xloop.vbg)
let tmax = edge / 10
if tmax > 200n
  let tmax = 200n
end
tran $&tmax $&stop_at 0 $&tmax uic
write top_line.raw v(vref) v(vdd) v(xtop.xloop.vbg)

* Settled values, last 10 us before each edge and at the end
let before_rise = rise_at - 10u
let before_fall = fall_at - 10u
let before_stop = stop_at - 10u
let vref_low = -1
let vref_high = -1
let vref_end = -1
meas tran vref_low avg v(vref) from=$&before_rise to=$&rise_at
meas tran vref_high avg v(vref) from=$&before_fall to=$&fall_at
meas tran vref_end avg v(vref) from=$&before_stop to=$&stop_at
let vbg_high = -1
let vbg_end = -1
meas tran vbg_high avg v(xtop.xloop.vbg) from=$&before_fall to=$&fall_at
meas tran vbg_end avg v(xtop.xloop.vbg) from=$&before_stop to=$&stop_at

* Largest distance from the value that each edge settles to
let window_up = (time ge rise_at) & (time lt fall_at)
let window_down = time ge fall_at
let line_up_mv = 1000 * vecmax(window_up * abs(v(vref) - vref_high))
let line_down_mv = 1000 * vecmax(window_down * abs(v(vref) - vref_end))
let line_step_mv = line_up_mv
if line_down_mv > line_step_mv
  let line_step_mv = line_down_mv
end
let vbg_up_mv = 1000 * vecmax(window_up * abs(v(xtop.xloop.vbg) - vbg_high))
let vbg_down_mv = 1000 * vecmax(window_down * abs(v(xtop.xloop.vbg) - vbg_end))

* A reference that never started, or a failed measure, prints nothing
if (vref_low > 1.144) & (vref_low < 1.256) & (vref_end > 1.144) & (vref_end < 1.256) & (vref_high > 1.144) & (vref_high < 1.256) & (vbg_high > 0) & (vbg_end > 0)
  print line_step_mv line_up_mv line_down_mv vbg_up_mv vbg_down_mv
else
  echo "top_line: no settled reference, so no figures"
end
.endc
.end
