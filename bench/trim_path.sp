trim_path  VREF at every trim code through the shifters, tree and string
* -----------------------------------------------------------------------------
* trim_path.sp  trim code sweep in tap order
* -----------------------------------------------------------------------------
.include ../ip/bias.sp
.include ../ip/startup.sp
.include ../ip/rail.sp
.include ../ip/string.sp
.include ../ip/tree.sp
.include ../ip/shifter.sp
.include gate_load.sp

* Each code is held for HOLD. The slowest pole is the tap's own resistance
* in the string (up to about 80 kOhm) plus the tree's, on the 10 pF load.
.param hold=8u edge=5n
.csparam quarter = {hold/4}
.csparam stop = {128*hold}
.csparam largest_step = {hold/20}

* Supplies, and VBG through a short kit resistor
vsupply vdd  0 {vdd}
vlogic  vddl 0 {vddl}
vstim   stim 0 1.3
xsource stim vbg 0 sky130_fd_pr__res_high_po_1p41 l=2

* Switch gate rail from the real bias, start-up and rail cells
xbias    vdd 0 pb pc nb nc           bias
xstartup vdd 0 pb vg nb vbg start    startup
xrail    vdd 0 pb nb vbg vn vh       rail

* Code pins at VDDL levels through 1 kOhm. Tap k is held from k HOLD to
* (k + 1) HOLD, so bit n toggles every 2^n HOLD. The two's-complement code
* is the tap index with bit 6 inverted, so TRIM6 falls once, at tap 64.
vtrim0 code0 0 pwl(0 0 5n 0 {hold} 0 {hold+edge} {vddl} {2*hold} {vddl} {2*hold+edge} 0) r=5n
vtrim1 code1 0 pwl(0 0 5n 0 {2*hold} 0 {2*hold+edge} {vddl} {4*hold} {vddl} {4*hold+edge} 0) r=5n
vtrim2 code2 0 pwl(0 0 5n 0 {4*hold} 0 {4*hold+edge} {vddl} {8*hold} {vddl} {8*hold+edge} 0) r=5n
vtrim3 code3 0 pwl(0 0 5n 0 {8*hold} 0 {8*hold+edge} {vddl} {16*hold} {vddl} {16*hold+edge} 0) r=5n
vtrim4 code4 0 pwl(0 0 5n 0 {16*hold} 0 {16*hold+edge} {vddl} {32*hold} {vddl} {32*hold+edge} 0) r=5n
vtrim5 code5 0 pwl(0 0 5n 0 {32*hold} 0 {32*hold+edge} {vddl} {64*hold} {vddl} {64*hold+edge} 0) r=5n
vtrim6 code6 0 pwl(0 {vddl} {64*hold} {vddl} {64*hold+edge} 0)
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rtrim5 code5 trim5 1k
rtrim6 code6 trim6 1k

* Shifters, the sign bit's outputs crossed so that code 0 selects T64
xshift0 vdd vh vddl 0 trim0 s0 sb0 shifter
xshift1 vdd vh vddl 0 trim1 s1 sb1 shifter
xshift2 vdd vh vddl 0 trim2 s2 sb2 shifter
xshift3 vdd vh vddl 0 trim3 s3 sb3 shifter
xshift4 vdd vh vddl 0 trim4 s4 sb4 shifter
xshift5 vdd vh vddl 0 trim5 s5 sb5 shifter
xshift6 vdd vh vddl 0 trim6 sb6 s6 shifter

* String, tree and load
xstring vbg
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ 0 string
xtree
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vref 0 tree
xload vref 0 gate_load

.control
set num_threads=1
save v(vref) v(vbg) i(vstim)
tran $&quarter $&stop 0 $&largest_step

* VREF at the end of each code and a quarter of a hold before it, on a grid
* of HOLD/4 whose points fall on the code edges
linearize v(vref) v(vbg) i(vstim)
let ends = vector(128)
let before = vector(128)
let k = 0
while k < 128
  let ends[k] = v(vref)[4 * k + 4]
  let before[k] = v(vref)[4 * k + 3]
  let k = k + 1
end

* String current and VBG at the operating point, at time 0
let string_ua = -i(vstim)[0] * 1e6
let vbg_v = v(vbg)[0]

* Figures scaled to VBG = 1.300 V, steps in tap order
let scale = 1.3 / vbg_v
let steps = vector(127)
let k = 0
while k < 127
  let steps[k] = (ends[k + 1] - ends[k]) * scale * 1e3
  let k = k + 1
end
let trim_low_ratio = ends[0] / vbg_v
let trim_zero_ratio = ends[64] / vbg_v
let trim_high_ratio = ends[127] / vbg_v
let trim_low_v = ends[0] * scale
let trim_zero_v = ends[64] * scale
let trim_high_v = ends[127] * scale
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)

* Largest movement of VREF over the last quarter of a hold
let settle_max_mv = vecmax(abs(ends - before)) * scale * 1e3
print trim_low_v trim_zero_v trim_high_v trim_low_ratio trim_zero_ratio trim_high_ratio
print step_max_mv step_min_mv settle_max_mv string_ua vbg_v
rusage time tranpoints
.endc
.end
