* -----------------------------------------------------------------------------
* ankor.sp  Ankor 1.2 V bandgap reference, top level
* -----------------------------------------------------------------------------
.include bias.sp
.include startup.sp
.include amp.sp
.include follower.sp
.include pnp_array.sp
.include rnet.sp
.include divider.sp

* Reference
.subckt ankor VDD VSS VREF
xloop VDD VSS VREF VG VG B B ankor_loop
.ends ankor

* Reference with two of its nets split open: the amplifier output (OUT) from
* the follower gate (VG), and the amplifier's inverting input (INN) from the
* core node B. The product joins each pair. Testbenches place a loop-gain
* probe between OUT and VG, or an input offset between B and INN.
.subckt ankor_loop VDD VSS VREF OUT VG INN B

* Bias and start-up
xbias    VDD VSS PB PC NB NC                 bias
xstartup VDD VSS PB VG NB VBG START          startup

* Loop
xamp      VDD VSS A INN OUT PB PC NB NC START amp
xfollower VDD VG VBG VSS                     follower
xrnet     VBG A B EB VSS                     rnet
xpnp      A EB VSS                           pnp_array
xdivider  VBG VREF VSS                       divider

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
.ends ankor_loop
