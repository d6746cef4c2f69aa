* ---------------------------------------------------------------------------
* follower.sp  cascoded native NMOS follower feeding the core
* ---------------------------------------------------------------------------
.subckt follower VDD VN START VG VBG VSS

* Follower pair, W/L 100 in all
* gm/ID 27.4 at VSB 1.2 V, 4.1 uA each, VGS 0.34 V, VA 49 V
* Inversion coefficient stays near 0.25 from ss -40 C to ff 125 C.
* L=2 rather than 1, because VA at L=1 is only 4 V.
xm1 DRAIN VG VBG VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 ad=50 as=50 pd=201 ps=201
xm2 DRAIN VG VBG VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 ad=50 as=50 pd=201 ps=201

* Drain cascode
* Native, with its gate on VN, about 1.2 V above VBG and referred to VSS,
* so the follower's drain no longer moves with VDD. Without it a 1 us supply
* edge reached VBG through the follower's gate-drain capacitance. A
* g5v0d10v5 device has no headroom here, since its threshold at this
* source voltage is 1.35 to 1.5 V.
xc1 VDD VN DRAIN VSS sky130_fd_pr__nfet_05v0_nvt w=50 l=2 ad=25 as=25 pd=101 ps=101   $ weak inversion at 10 uA, VGS near 0.45 V with body effect

* Drain feed during start-up
* VN needs the bias, which wakes with the VG lift, so on a 1 us ramp the
* start-up lifted VG to 2.1 V while the follower had no drain room, and
* VBG jumped to 1.7 V once VN arrived. While START is high this device
* feeds the drain from VDD at about START less one threshold. It is off
* once the start-up lets go.
xfeed VDD START DRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5

.ends follower
