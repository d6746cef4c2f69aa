* -----------------------------------------------------------------------------
* model_amp.sp  amplifier offset, gain and noise at the loop's levels
* -----------------------------------------------------------------------------
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* Amplifier and follower with their bias, start-up and load
xbias     vdd 0 pb pc nb nc              bias
xstartup  vdd 0 pb vg nb vbg start       startup
xamp      vdd 0 inp inn vg pb pc nb nc start amp
xfollower vdd vn start vg vbg 0          follower
xrail     vdd 0 pb nb vbg vn vh          rail
xload     t64 0                          gate_load

* Core stand-in
* The core's current and levels follow temperature as the model solved them
* (level_b, level_vbg, level_core_ua). Its feedback is the linear one,
* A - B = -beta (VBG - VBG0), so the amplifier settles where the real loop
* holds it, and the input difference it needs is the offset.
bcore  vbg 0 i = 1u * v(level_core_ua)
binn   inn 0 v = v(level_b)
bfeed  feed 0 v = v(level_b) - {beta} * (v(vbg) - v(level_vbg))
vsignal inp feed dc 0 ac 1

.control
set num_threads=1
option method=gear
optran 0 0 0 100n 150u 0

* Offset over temperature, each point from its own power-up
foreach celsius -40 -15 10 35 60 85 110 125 $&corner_temp
  option temp=$celsius
  op
  let offset = v(inp) - v(inn)
  let vbg_error = v(vbg) - v(level_vbg)
  let start_v = v(start)
  echo "amp_point $celsius $&offset $&vbg_error $&start_v"
end

* Gain and input-referred noise at the corner
option temp=$&corner_temp
op
ac dec 20 10 100k
let loop_real = real(v(vbg) / (v(inp) - v(inn)))
let loop_imag = imag(v(vbg) / (v(inp) - v(inn)))
wrdata amp_loop.txt loop_real loop_imag
noise v(vbg) vsignal dec 20 10 100k
setplot previous
wrdata amp_noise.txt inoise_spectrum
.endc
