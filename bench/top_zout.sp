top_zout  VREF source impedance at codes 0, -64 and +63
* -----------------------------------------------------------------------------
* top_zout.sp  VREF source impedance at three codes
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include code_pins.sp
.param code=0

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code={code}

* Test current into VREF
* The 10 pF gate load is left off, since it is the user's and not part of
* the pin's own impedance. The probe carries no DC, so the operating point
* is the unloaded one.
iprobe 0 vref dc 0 ac 1

* Each code gets its own power-up transient from zero (optran), as in
* top_noise. A code's VREF must lie in the untrimmed window moved by the
* code times 1.09 mV, so a code that never reached the tree is refused.
.control
set num_threads=1
* vector(3) counts 0, 1, 2, so each starts from zero
let zdc_kohm = 0 * vector(3)
let z100k_kohm = 0 * vector(3)
let working = 0 * vector(3)
let run = 0
foreach code_value 0 -64 63
  alterparam code = $code_value
  reset
  option method=gear
  optran 0 0 0 100n 150u 0
  op
  let shift = $code_value * 1.09e-3
  let vs = v(xtop.xloop.start)
  let vref_v = v(vref)
  echo "top_zout: code $code_value, VREF $&vref_v V, start-up node $&vs V"
  if (vref_v > 1.144 + shift) & (vref_v < 1.256 + shift) & (vs < 0.1)
    ac dec 10 0.1 100k
    let z = mag(v(vref))
    let last = length(z) - 1
    let f_end = real(frequency[last])
    if (abs(f_end - 100e3) < 1) & (z[0] > 0) & (z[last] > 0)
      let zdc_kohm[run] = z[0] / 1e3
      let z100k_kohm[run] = z[last] / 1e3
      let working[run] = 1
    end
  end
  let run = run + 1
end

* Figures, each code only from its working operating point
if working[0] = 1
  let zout_dc_kohm_c0 = zdc_kohm[0]
  let zout_100k_kohm_c0 = z100k_kohm[0]
  print zout_dc_kohm_c0 zout_100k_kohm_c0
else
  echo "top_zout: no working operating point at code 0, so no figures"
end
if working[1] = 1
  let zout_dc_kohm_cm64 = zdc_kohm[1]
  let zout_100k_kohm_cm64 = z100k_kohm[1]
  print zout_dc_kohm_cm64 zout_100k_kohm_cm64
else
  echo "top_zout: no working operating point at code -64, so no figures"
end
if working[2] = 1
  let zout_dc_kohm_cp63 = zdc_kohm[2]
  let zout_100k_kohm_cp63 = z100k_kohm[2]
  print zout_dc_kohm_cp63 zout_100k_kohm_cp63
else
  echo "top_zout: no working operating point at code +63, so no figures"
end
.endc
.end
