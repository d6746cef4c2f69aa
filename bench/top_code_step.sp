top_code_step  VREF through trim code changes while the reference runs
* -----------------------------------------------------------------------------
* top_code_step.sp  VREF excursion and settling after a code change
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include code_pins.sp
.include gate_load.sp

* Code sequence, one code every hold from start
* The pairs cover the sign flip both ways (all seven bits change), the two
* ends both ways, a step from 0 to each end, and a mid-scale carry.
.param start=60u hold=20u edge=5n
.param c0=0 c1=-1 c2=0 c3=63 c4=-64 c5=63 c6=0 c7=-64 c8=0 c9=31 c10=32 c11=31
.csparam start={start} hold={hold}
.csparam c0={c0} c1={c1} c2={c2} c3={c3} c4={c4} c5={c5}
.csparam c6={c6} c7={c7} c8={c8} c9={c9} c10={c10} c11={c11}
.func word(c) {c < 0 ? c + 128 : c}
.func bit(c, n) {floor(word(c) / pow(2, n)) - 2 * floor(word(c) / pow(2, n + 1))}

* One code pin, driven to VDDL or VSS through 1 kOhm
.subckt code_bit PIN VSS n=0
vbit drive VSS pwl(0 {vddl * bit(c0, n)}
+ {start}            {vddl * bit(c0, n)}  {start + edge}            {vddl * bit(c1, n)}
+ {start + 1 * hold} {vddl * bit(c1, n)}  {start + 1 * hold + edge} {vddl * bit(c2, n)}
+ {start + 2 * hold} {vddl * bit(c2, n)}  {start + 2 * hold + edge} {vddl * bit(c3, n)}
+ {start + 3 * hold} {vddl * bit(c3, n)}  {start + 3 * hold + edge} {vddl * bit(c4, n)}
+ {start + 4 * hold} {vddl * bit(c4, n)}  {start + 4 * hold + edge} {vddl * bit(c5, n)}
+ {start + 5 * hold} {vddl * bit(c5, n)}  {start + 5 * hold + edge} {vddl * bit(c6, n)}
+ {start + 6 * hold} {vddl * bit(c6, n)}  {start + 6 * hold + edge} {vddl * bit(c7, n)}
+ {start + 7 * hold} {vddl * bit(c7, n)}  {start + 7 * hold + edge} {vddl * bit(c8, n)}
+ {start + 8 * hold} {vddl * bit(c8, n)}  {start + 8 * hold + edge} {vddl * bit(c9, n)}
+ {start + 9 * hold} {vddl * bit(c9, n)}  {start + 9 * hold + edge} {vddl * bit(c10, n)}
+ {start + 10 * hold} {vddl * bit(c10, n)} {start + 10 * hold + edge} {vddl * bit(c11, n)})
rbit drive PIN 1k
.ends code_bit

* Supply, 10 us ramp through 1 Ohm, and the logic supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vlogic  logic  0 dc {vddl}
rlogic  logic  vddl 10

* Reference, code pins and load
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xbit0 trim0 0 code_bit n=0
xbit1 trim1 0 code_bit n=1
xbit2 trim2 0 code_bit n=2
xbit3 trim3 0 code_bit n=3
xbit4 trim4 0 code_bit n=4
xbit5 trim5 0 code_bit n=5
xbit6 trim6 0 code_bit n=6
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(xtop.xloop.start)
let tstop = start + 11 * hold
tran 10n $&tstop 0 100n uic
set run_plot = $curplot

* Means and settling on a uniform 10 ns grid, so that a mean over a window
* is its average in time. Peaks come from the run's own points, which
* interpolation can only lower.
linearize v(vref) v(xtop.xloop.start)
let vref = v(vref)
let vs = v(xtop.xloop.start)
let t = time
write top_code_step.raw vref vs

* Codes in sequence order
* vector(n) counts 0, 1, 2, so each vector starts from zero.
let codes = 0 * vector(12)
let codes[0] = c0
let codes[1] = c1
let codes[2] = c2
let codes[3] = c3
let codes[4] = c4
let codes[5] = c5
let codes[6] = c6
let codes[7] = c7
let codes[8] = c8
let codes[9] = c9
let codes[10] = c10
let codes[11] = c11
let excursions = 0 * vector(11)
let settles = 0 * vector(11)
let counted = 0 * vector(11)

* Working point at code 0 before the first change, and the start-up
* released for the whole sequence
let before = (t ge start - 1u) * (t lt start)
let vref_first = mean(before * vref) / mean(before)
let running = t ge start - 1u
let vs_max = vecmax(running * vs)
let working = (vref_first gt 1.144) & (vref_first lt 1.256) & (vs_max lt 0.1)
echo "top_code_step: VREF $&vref_first V at code 0, start-up node at most $&vs_max V"

* Each change
* The settled values are the means over the last microsecond before the
* change and before the next one. The excursion is VREF's largest distance
* outside the band between them. The settling time is the last time VREF
* lies more than 0.5 mV from the new value, counted from the pins' edge.
* A change counts only if both values lie in the untrimmed window moved by
* 1.09 mV a code, they differ by 0.5 to 1.5 mV a code, and VREF settles
* before the last microsecond of the hold.
let change = 0
while change lt 11
  let t_change = start + change * hold
  let t_end = t_change + hold
  let code_old = codes[change]
  let code_new = codes[change + 1]

  * Label such as from_p63_to_m64
  let magnitude = abs(code_old)
  set label_old = p$&magnitude
  if code_old lt 0
    set label_old = m$&magnitude
  end
  if code_old eq 0
    set label_old = 0
  end
  let magnitude = abs(code_new)
  set label_new = p$&magnitude
  if code_new lt 0
    set label_new = m$&magnitude
  end
  if code_new eq 0
    set label_new = 0
  end
  set pair = from_{$label_old}_to_{$label_new}

  let window_old = (t ge t_change - 1u) * (t lt t_change)
  let window_new = (t ge t_end - 1u) * (t lt t_end)
  let held = (t ge t_change) * (t lt t_end)
  let v_old = mean(window_old * vref) / mean(window_old)
  let v_new = mean(window_new * vref) / mean(window_new)
  let v_high = v_new
  let v_low = v_old
  if v_old gt v_new
    let v_high = v_old
    let v_low = v_new
  end

  let held_run = ({$run_plot}.time ge t_change) * ({$run_plot}.time lt t_end)
  let peak = vecmax(held_run * {$run_plot}.v(vref) - (1 - held_run) * 10)
  let dip = vecmin(held_run * {$run_plot}.v(vref) + (1 - held_run) * 10)
  let excursion = 0
  if peak - v_high gt excursion
    let excursion = peak - v_high
  end
  if v_low - dip gt excursion
    let excursion = v_low - dip
  end
  let settle = vecmax(held * (abs(vref - v_new) gt 0.5m) * (t - t_change))

  let per_code = (v_new - v_old) / (code_new - code_old)
  let in_window = (v_new gt 1.144 + code_new * 1.09m) & (v_new lt 1.256 + code_new * 1.09m)
  let counts = working & in_window & (per_code gt 0.5m) & (per_code lt 1.5m) & (settle lt hold - 1u)
  echo "top_code_step: $pair, VREF $&v_old to $&v_new V, $&per_code V a code"
  if counts
    let excursions[change] = excursion * 1e3
    let settles[change] = settle * 1e6
    let counted[change] = 1
    let code_step_excursion_mv_{$pair} = excursion * 1e3
    let code_step_settle_us_{$pair} = settle * 1e6
    print code_step_excursion_mv_{$pair} code_step_settle_us_{$pair}
  else
    echo "top_code_step: $pair has no settled working values, so no figures"
  end
  let change = change + 1
end

* Worst of all changes, only when every change counted
if mean(counted) eq 1
  let code_step_excursion_mv = vecmax(excursions)
  let code_step_settle_us = vecmax(settles)
  print code_step_excursion_mv code_step_settle_us
else
  echo "top_code_step: a change did not count, so no worst figures"
end
.endc
.end
