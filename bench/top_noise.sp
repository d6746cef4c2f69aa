top_noise  output noise, 10 Hz to 100 kHz
* -----------------------------------------------------------------------------
* top_noise.sp  integrated output noise by contributor
* -----------------------------------------------------------------------------
.include ../ip/ankor.sp
.include gate_load.sp
.include code_pins.sp

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
xtop  vdd 0 vref ibias0 ibias1 ibias2 ibias3 vddl trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 ankor
xicode vddl 0 itrim0 itrim1 itrim2 itrim3 itrim4 itrim5 icode_pins code=0
xclients ibias0 ibias1 ibias2 ibias3 0 clients supply={vdd}
xcode vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 code_pins supply={vddl} code=0
xload vref 0 gate_load

* The operating point comes from a 150 us power-up transient from zero
* (optran), since Newton from node sets lands on the zero-current state
* at some crossings. It integrates by Gear, because trapezoidal ringing
* leaves capacitive currents in the devices' stored operating point, and
* the PNPs' 1/f noise then changed by half between runs.
.control
set num_threads=1
option method=gear
optran 0 0 0 100n 150u 0
op
let vs = v(xtop.xloop.start)
if (v(vref) > 1.144) & (v(vref) < 1.256) & (vs < 0.1)
  * Tree on-resistance at code 0, the seven switches from T64 to VREF
  * With no drain current the native switches' channel noise reads far
  * below 4kTR in .noise, so the post script drops their share and counts
  * the tree as this resistance instead.
  setplot const
  let tree_ohm = 1 / @m.xtop.xloop.xtree.xs0_64.msky130_fd_pr__nfet_05v0_nvt[gds]
  let tree_ohm = tree_ohm + 1 / @m.xtop.xloop.xtree.xs1_32.msky130_fd_pr__nfet_05v0_nvt[gds]
  let tree_ohm = tree_ohm + 1 / @m.xtop.xloop.xtree.xs2_16.msky130_fd_pr__nfet_05v0_nvt[gds]
  let tree_ohm = tree_ohm + 1 / @m.xtop.xloop.xtree.xs3_8.msky130_fd_pr__nfet_05v0_nvt[gds]
  let tree_ohm = tree_ohm + 1 / @m.xtop.xloop.xtree.xs4_4.msky130_fd_pr__nfet_05v0_nvt[gds]
  let tree_ohm = tree_ohm + 1 / @m.xtop.xloop.xtree.xs5_2.msky130_fd_pr__nfet_05v0_nvt[gds]
  let tree_ohm = tree_ohm + 1 / @m.xtop.xloop.xtree.xs6_1.msky130_fd_pr__nfet_05v0_nvt[gds]
  write top_noise_tree.raw tree_ohm
  * bench/top_noise.py sets the silent resistors' noise pairs here
  noise v(vref) vsupply dec 20 10 100k 1
  setplot noise1
  write top_noise_density.raw all
  setplot noise2
  write top_noise.raw all
else
  echo "top_noise: no working operating point, so no figures"
end
.endc
.end
