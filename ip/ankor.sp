* -----------------------------------------------------------------------------
* ankor.sp  Ankor 1.2 V bandgap reference, top level
* -----------------------------------------------------------------------------
.include bias.sp
.include startup.sp
.include amp.sp
.include follower.sp
.include rail.sp
.include pnp_array.sp
.include rnet.sp
.include string.sp
.include tree.sp
.include shifter.sp
.include vtoi.sp
.include itrim.sp
.include isink.sp

* Reference
.subckt ankor VDD VSS VREF IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5
xloop VDD VSS VREF VG VG B B IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5 ankor_loop
.ends ankor

* Reference with two of its nets split open: the amplifier output (OUT) from
* the follower gate (VG), and the amplifier's inverting input (INN) from the
* core node B. The product joins each pair. Testbenches place a loop-gain
* probe between OUT and VG, or an input offset between B and INN.
.subckt ankor_loop VDD VSS VREF OUT VG INN B IBIAS0 IBIAS1 IBIAS2 IBIAS3 VDDL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ITRIM5

* Bias and start-up
xbias    VDD VSS PB PC NB NC                 bias
xstartup VDD VSS PB VG NB VBG START          startup

* Loop
xamp      VDD VSS A INN OUT PB PC NB NC START amp
xfollower VDD VN START VG VBG VSS            follower
xrail     VDD VSS PB NB VBG VN VH            rail
xrnet     VBG A B EB VSS                     rnet
xpnp      A EB VSS                           pnp_array

* Trim string, switch tree and code level shifters
* The shifters' outputs are all low at code 0. The sign bit's outputs are
* crossed, so tap = code + 64 and the untrimmed tap T64 is selected.
xstring   VBG
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127
+ VSS string
xtree
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127
+ S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 VREF VSS tree
xshift0   VDD VH VDDL VSS TRIM0 S0  SB0         shifter
xshift1   VDD VH VDDL VSS TRIM1 S1  SB1         shifter
xshift2   VDD VH VDDL VSS TRIM2 S2  SB2         shifter
xshift3   VDD VH VDDL VSS TRIM3 S3  SB3         shifter
xshift4   VDD VH VDDL VSS TRIM4 S4  SB4         shifter
xshift5   VDD VH VDDL VSS TRIM5 S5  SB5         shifter
xshift6   VDD VH VDDL VSS TRIM6 SB6 S6          shifter

* Current output
* I = VBG/R_F + (VBG - VA)/R_X in the V-to-I, scaled by the current code in
* the trim and sunk on four pins. The sign bit's shifter outputs are crossed
* here too, so the trim's binary word is code + 32.
xvtoi     VDD VSS VBG A PB NB PI X             vtoi
xitrim    VDD VSS PI PC X
+ IS0 IS1 IS2 IS3 IS4 IS5 ISB0 ISB1 ISB2 ISB3 ISB4 ISB5 SUM itrim
xisink    VDD VSS PB SUM IBIAS0 IBIAS1 IBIAS2 IBIAS3 isink
xishift0  VDD VH VDDL VSS ITRIM0 IS0  ISB0      shifter
xishift1  VDD VH VDDL VSS ITRIM1 IS1  ISB1      shifter
xishift2  VDD VH VDDL VSS ITRIM2 IS2  ISB2      shifter
xishift3  VDD VH VDDL VSS ITRIM3 IS3  ISB3      shifter
xishift4  VDD VH VDDL VSS ITRIM4 IS4  ISB4      shifter
xishift5  VDD VH VDDL VSS ITRIM5 ISB5 IS5       shifter

* Wire load estimates
* Plain capacitors, since these stand for routing and no kit device models
* a wire. Values assume about 100 um of metal 1 and 2 per net at 0.1 fF/um
* plus vias, for the routing between cells only. The drawn cells (amp,
* pnp_array, rnet) bring their own wiring from extraction.
cwire_out  OUT  VSS  10f
cwire_vg   VG   VSS  10f
cwire_vbg  VBG  VSS  30f
cwire_a    A    VSS  10f
cwire_b    B    VSS  10f
cwire_eb   EB   VSS  10f
cwire_vref VREF VSS  20f
cwire_pb   PB   VSS  15f
cwire_pc   PC   VSS  15f
cwire_nb   NB   VSS  15f
cwire_nc   NC   VSS  15f
cwire_start START VSS 10f
cwire_vn   VN   VSS  10f
cwire_vh   VH   VSS  20f
cwire_pi   PI   VSS  20f
cwire_x    X    VSS  10f
cwire_sum  SUM  VSS  20f
.ends ankor_loop
