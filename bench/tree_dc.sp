tree_dc  leakage shift and series resistance of the switch tree
* -----------------------------------------------------------------------------
* tree_dc.sp  tree leakage and on-resistance against the string
* -----------------------------------------------------------------------------
.include ../ip/bias.sp
.include ../ip/startup.sp
.include ../ip/rail.sp
.include ../ip/string.sp
.include ../ip/tree.sp
.include ../ip/shifter.sp
.include gate_load.sp

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0

* Supplies, and VBG through a short kit resistor
vsupply vdd  0 {vdd}
vlogic  vddl 0 {vddl}
vstim   stim 0 1.3
xsource stim vbg 0 sky130_fd_pr__res_high_po_1p41 l=2

* Switch gate rail from the real bias, start-up and rail cells
xbias    vdd 0 pb pc nb nc           bias
xstartup vdd 0 pb vg nb vbg start    startup
xrail    vdd 0 pb nb vbg vn vh       rail

* Code pins at VDDL levels
vtrim0 code0 0 {bit0*vddl}
vtrim1 code1 0 {bit1*vddl}
vtrim2 code2 0 {bit2*vddl}
vtrim3 code3 0 {bit3*vddl}
vtrim4 code4 0 {bit4*vddl}
vtrim5 code5 0 {bit5*vddl}
vtrim6 code6 0 {bit6*vddl}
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
iprobe 0 vref dc 0 ac 0

* Unloaded copy of the string on the same VBG
xideal vbg
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47
+ i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63
+ i64 i65 i66 i67 i68 i69 i70 i71 i72 i73 i74 i75 i76 i77 i78 i79
+ i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93 i94 i95
+ i96 i97 i98 i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111
+ i112 i113 i114 i115 i116 i117 i118 i119 i120 i121 i122 i123 i124 i125 i126 i127
+ 0 string

* Codes -64, -1, 0 and +63 select T0, T63, T64 and T127. Every shifter
* input is held at a rail, so each operating point has one solution.
.control
set num_threads=1

* Code -64
alterparam bit6 = 1
reset
op

* Code -1
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
alterparam bit5 = 1
reset
op

* Code +63
alterparam bit6 = 0
reset
op

* Code 0
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam bit4 = 0
alterparam bit5 = 0
reset
op

* Series resistance from VREF to T64, by a 1 A probe at 1 Hz
alter iprobe ac = 1
ac lin 1 1 1
let tree_kohm = abs(v(vref) - v(t64)) / 1e3

* VREF less the unloaded tap, plots op1 to op4 in the order above
let leak_low_mv = (op1.vref - op1.i0) * 1e3
let leak_minus_one_mv = (op2.vref - op2.i63) * 1e3
let leak_high_mv = (op3.vref - op3.i127) * 1e3
let leak_zero_mv = (op4.vref - op4.i64) * 1e3
let shifts = vector(4)
let shifts[0] = abs(leak_low_mv)
let shifts[1] = abs(leak_minus_one_mv)
let shifts[2] = abs(leak_zero_mv)
let shifts[3] = abs(leak_high_mv)
let leak_shift_mv = vecmax(shifts)
print leak_low_mv leak_minus_one_mv leak_zero_mv leak_high_mv leak_shift_mv tree_kohm
.endc
.end
