=======================
Ankor design failures
=======================

Each failure met while the reference was designed is kept here with its
cause and its fix. Runs are named by the bench and corner that showed them.

1. Start-up
===========

1.1 Start-up handed over below one VBE
--------------------------------------

With the core's pull-down gated directly by VBG, the start-up bench at ff,
-40 C, with a 2.4 mV amplifier offset opposing A - B, left VBG stuck at
0.667 V. The pull-down took the feed current near one NMOS threshold, below
VBE at full core current, so the amplifier took over while the PNPs carried
only nanoamperes. The pull-down was put in series with the NB-gated
pull-down and fed from a res_xhigh_po divider, so it lets go only once the
core conducts. The tap was later moved from 0.8 to 0.9 VBG (see 1.4). The
row ``startup_offset`` keeps the case, and passes at every corner.

1.2 Threshold falls faster than VBE when hot
--------------------------------------------

The divided threshold falls by about 2.2 mV/K against 1.8 mV/K for VBE, so
the margin was thinnest at 2.7 V and -40 C (46 mV). The VG lift device was
widened from W=4 L=2 to W=20 L=1, which raised that margin to 83 mV.

1.3 Amplifier mirror at VDD after the hand-over
-----------------------------------------------

With the first start-up, top_tran at ff, 125 C and 2.7 V left VBG waiting
at 0.72 V for about 6 us after START fell. The amplifier's mirror gate
(DIODE, several pF of 24/15 gates) still sat at VDD, so the mirror was off
and the sinks held VG down until the node slewed down at 1.5 IB. The
amplifier gained a START input that pulls DIODE down while the start-up
runs. A first pull of W=1 L=4 held DIODE far below its working level, and
the mirror then drove VREF 19 % over its final value at tt (top_tran). The
pull is now W=0.5 L=20 (see 1.5).

1.4 Slow settling after a low hand-over when hot
------------------------------------------------

At 125 C the release pull-down's threshold is low, so the start-up lets go
with VBG near 0.75 V. The loop then settles with its own time constant, and
the fold nodes, pushed up to TAIL while NB was still rising on the sinks'
6 pF of gate, took another 4 us to come down. The slowest start-up with
offset was 31.9 us (ss, 125 C, 2.7 V). Two changes brought it to 24.1 us
(top_start at ss_cold, ``signoff sim``): the compensation went from three
MIM units to two (unity gain about 86 kHz at tt, margin 82 degrees), and
the NB diode leg runs at 2 IB so NB settles twice as fast. The weaker
mirror-gate pull of 1.5 gave back about 1.7 us, so the slowest case is
25.8 us in CI, above the 25 us aim (doc/startup_slowest.png). VBG still
waits near 0.8 V for about 5 us after the hand-over in that case: the tail
current runs before the sinks conduct, so the fold nodes rise to TAIL
during the ramp, the fold cascodes turn off and DIODE floats up until the
sinks pull the fold nodes down. Pull-downs on both fold nodes while START is
high (W=0.5 and W=2, L=20) cut the slowest case to 24.5 and 22.1 us on the
schematic but raised the cold overshoot to 7.3 % and 19.5 % (crossing ss,
-40 C, low R and C), so they were not kept. Hot start-up and cold overshoot
trade against each other through every knob tried, and this aim stays
open.

1.5 Overshoot at the cold end
-----------------------------

At ss_cold VREF rose 13 % to 23 % over its final value after the hand-over.
The wake device pulled PB so far that NB and the fold sinks were overdriven,
and the sinks and the START pull held DIODE low through the hand-over. As
DIODE recovered, the mirror passed its gate's charging current to OUT and
drove VG up after START had fallen. The wake device was halved (W=0.5
L=20), the START pull halved (W=0.5 L=20), and the core release tap moved
from 0.9 to 0.95 VBG, so the start-up lets go earlier when cold. A pull
limited by NB and a smaller VG lift did not help. The overshoot is now
3.1 % or less at every corner and crossing (doc/crossings.rst), inside
the 5 % aim.

1.6 Overshoot after a fast supply ramp
--------------------------------------

top_ramp with a 1 us ramp drove VREF 674 mV over its final value at
ff_hot and 288 mV at tt, and it settled to 1 % only 10.7 us after the
ramp's end. START followed VDD within about 0.5 us, the lift took VG to
about 2 V, and the wake pulled PB so hard that the tail charged the fold
nodes up to TAIL before the sinks conducted. For about 4 us after the
hand-over the fold cascodes stayed off while DIODE sat at its working
level, and the mirror drove OUT up with nothing to sink it. The 10 us ramp
of top_tran showed at most 0.5 % at the corners, and no row saw it. Three
changes removed it, and each is needed:

- The lift's gate is driven from START through a small inverter on the
  0.95 VBG tap (xliftp, xliftoff), which stops the lift once the core
  conducts, however high START rises.
- 1 MOhm of res_xhigh_po under the wake device holds its pull on PB under
  about 1 uA.
- The amplifier's START pull is a switch (XST, W=1 L=4) under an NB-gated
  device of about IB (XSTN, W=4 L=18), in place of the W=0.5 L=20 pull of
  1.5. START can no longer drag DIODE below its working level.

The switch sits below XSTN. With the switch above, PULL floated once it
came within a threshold of START, and the channel charge of XSTN pumped it
to 4.7 V as NB rose (top_start at ss_cold, 125 C, 2.7 V). The
amplifier keeps its ports and its area of 28872 um2.

The table gives the worst figures after the change, from ``signoff sim``
with the extracted amplifier at the corners and with every cell as a
schematic at the fifteen crossings of ``bench/crossings.py``.

+----------------------------------------+------------+-------------------------+
| Figure                                 | Corners    | Crossings               |
+========================================+============+=========================+
| Ramp overshoot, 1 us to 1 ms (mV)      | 0.38       | 15.4 (ss_low_rc_cold)   |
+----------------------------------------+------------+-------------------------+
| Settling after the ramp's end (us)     | 16.0       | 23.9 (ff_high_rc_hot)   |
+----------------------------------------+------------+-------------------------+
| top_tran overshoot (%)                 | 0.014      | 1.31 (ss_low_rc_cold)   |
+----------------------------------------+------------+-------------------------+
| top_tran start-up (us)                 | 20.0       | 28.7 (ff_high_rc_hot)   |
+----------------------------------------+------------+-------------------------+
| startup_offset, slowest case (us)      | 29.2       |                         |
+----------------------------------------+------------+-------------------------+

The start-up is slower, because the lift now stops at the release threshold
and the weaker wake brings NB up later. top_tran settles in 17.1, 16.3 and
20.0 us at tt, ss_cold and ff_hot against 15.0, 10.8 and 18.0 us before,
and the slowest startup_offset case (ss, 125 C, 2.7 V, either offset) takes
29.2 us against 25.8 us, further from the aim of 1.4.

1.7 START held back from fast edges
-----------------------------------

An NMOS gate of W=20 L=20 (about 1.1 pF) on START, which the 4 MOhm feed
charges over several microseconds, removed the overshoot at tt and ff_hot
(top_ramp, 0 mV at 1 and 10 us) but gave 67 mV at ss_cold with a 1 us ramp
and 66 mV with 10 us (39 and 74 mV with L=10). When cold, START still had
to reach about 2.0 V before the core conducted. At that level the wake
pulled PB to 1.02 V (1.23 V once settled) and NB to 1.33 V (1.16 V), and
the START pull held DIODE at 0.9 V (1.22 V). As these recovered after the
hand-over, the mirror drove VG to 1.74 V against a final 1.65 V. The
capacitor was not kept.

1.8 A weaker wake behind the held-back START
--------------------------------------------

With the capacitor of 1.7 and the wake halved (two W=0.5 L=20 in series),
top_ramp at ss_cold showed no overshoot, but ff_hot gave 219 mV with a 1 us
ramp and tt 55 mV. The later hand-over let the tail charge the fold nodes
to TAIL while NB lagged, and in the 3 us that the fold cascodes then stayed
off, the mirror drove VG from 1.23 V to 1.73 V (1.46 V once settled). With
1 MOhm under the wake device instead of the halving, ss_cold gave 282 mV,
because START rose to 2.2 V before the hand-over and the START pull took
DIODE to 0.56 V while the fold cascodes were off. Small changes to the wake
moved hundreds of millivolts of overshoot between the corners, because the
lift kept following START until the release. Neither was kept.

1.9 A bounded lift with the old START pull
------------------------------------------

The lift inverter and the 1 MOhm wake resistor of 1.6, with the amplifier as
drawn before, still gave 383 mV at ss_cold and 153 mV at tt (top_ramp, 1 us
ramp). START rose to 2.5 V, the W=0.5 L=20 START pull took DIODE to 0.55 V
while the fold nodes sat at TAIL, and after the hand-over the mirror drove
VG to 2.12 V (1.65 V once settled). The pull had to become a bounded
current, which is the amplifier change of 1.6.

2. Bias
=======

2.1 Fold node low at ff_hot
---------------------------

The NC leg drops a resistor ratio times the falling Vgs of the reference
device, so the amplifier's fold node fell to 0.32 V at ff_hot and the sinks
lost 2 % of their current. The leg's drop was raised to give 0.495 V at tt
and 0.35 V at ff_hot. The sinks then have about 50 mV above their saturation
edge at ff_hot, and the loop's DC gain there is 61 dB against 80 dB at tt
(top_loop). Restoring the bias resistor's lost coefficient would have taken
even that margin away at 125 C. The NC leg is now a wide-swing cascode bias:
a replica of the fold cascode at its own current density over a foot gated
from NC, which runs in triode. Both follow the sinks' saturation edge, and
top_loop prints a margin of 186 mV at tt, 193 mV at ss_cold and 169 mV at
ff_hot, and at least 134 mV at every crossing (doc/crossings.rst).

3. Simulation
=============

3.1 False operating points of the res_xhigh_po strings
------------------------------------------------------

A DC temperature sweep (top_tc at tt) jumped to VREF of about 250 V from
90 C on, and single operating points at -40 C and 55 C landed on a start-up
sense node near -1000 V. The res_xhigh_po body resistance falls and turns
negative at several hundred volts across a segment, so once Newton steps
far outside the rails it can converge there. A full set of node sets from
the tt operating point (``bench/working_point.py``, since removed, see 3.5)
fixed the AC and noise benches at the three corners, but the cold end still
failed on some mismatch samples at ss_cold. The temperature sweep and the
mismatch bench therefore power the reference up by transient at each point,
as silicon does, and read VREF 70 to 80 us (90 to 100 us for mismatch)
after the ramp starts.

3.2 Operating point tolerance in the offset reading
---------------------------------------------------

The offset is read as V(A) - V(B) near 0.7 V, where the default relative
tolerance of 1e-4 allows about 70 uV of error on each node. top_mc and
top_tc run with a relative tolerance of 1e-5.

3.3 Settling test missed a dead reference
-----------------------------------------

With node S of the start-up tied to VSS by 1 Ohm in a copy of the design,
top_tran at tt gave VREF of 62 mV. Measured against that final value the
settling time would pass. The bench now prints the run's length (150 us)
whenever the final VREF lies outside 1.144 to 1.256 V, and did so in that
run.

3.4 A false state at zero supply
--------------------------------

After the resistors moved to the kit's fixed-width devices, top_tc at tt
with a longer trim segment gave VREF of 107 V at 95 C. The transient's
initial operating point, taken with the supply at 0 V, had landed on a
false state of the res_xhigh_po strings. Every power-up transient now
starts from zero with ``uic``, as a power-up does.

3.5 Operating points from node sets at the crossings
----------------------------------------------------

top_loop at tt stopped printing after the start port was added, and at six
of the fifteen crossings top_loop, top_psrr or amp_gain found no working
state, because Newton from the tt node sets landed on the zero-current
state. The node-set file and its generator were removed. The AC and noise
benches now take their operating point from a 150 us power-up transient
from zero (ngspice's ``optran``). top_loop must repeat ``optran`` after its
``reset``, or the second of its two AC runs linearises a different state,
which gave a margin of 453 degrees at one crossing. amp_gain closed its DC
loop through a 1 GH choke, which holds INN at 0 V during that transient, so
the gain is now read across the amplifier's own inputs with a series
signal source in a closed loop.

3.6 Noise that changed between identical runs
---------------------------------------------

top_noise at ss_cold gave 152 to 198 uVrms from one run to the next with
the same operating point to six digits. Only Q1's contribution moved: its
stored base current differed by a factor of 2.4 and changed sign. The
operating point from ``optran`` is the last point of a transient, and
trapezoidal ringing left capacitive currents in the devices' stored
currents, which the 1/f and shot noise sources use. The operating-point
transient now integrates by Gear, and top_noise at ss_cold repeats to five
digits (174.39 uVrms).

3.7 A false bias state in the PNP array's bench
-----------------------------------------------

pnp_dvbe at the crossing ff, 3.6 V, -40 C with low resistors gave a
delta-VBE ratio of 1.089 against about 1.01 elsewhere. Its plain operating
point had landed on a false state of the bias with 88 uA in each emitter
feed, where the PNPs run in high injection. The bench now takes its
operating point from the same power-up transient as the AC benches, and
prints nothing when a feed current lies outside 0.2 to 5 uA. The crossing
then gives 1.0104.

3.8 The KLU solver on a false state
-----------------------------------

ngspice's KLU solver took about a tenth off each run of the whole
reference, with the same figures to five digits at tt. In the CI run of
commit e6f3caa, top_tran at ss_cold with VDDL at 0 V then left the
reference dead: 5 us into the ramp the start-up node jumped to 4.0 V and
PB to 2.4 V, above a supply of 1.3 V, the false state of the res_xhigh_po
strings (section 3.1), and VREF ended at 7.9 mV. The same deck on the
default solver starts in 18.1 us. The runs use the default solver again.

4. Error model
==============

4.1 Amplifier offset over temperature from one DC sweep
-------------------------------------------------------

The model bench first read the amplifier's offset from one DC temperature
sweep, -40 to 125 C, after a power-up operating point at the corner. The
sweep's first point at -40 C was solved again from zero by Newton and landed
on a false state with VBG near 638 V, and only later points recovered. The
transient fallback (``optran``) does not help there, because it reruns the
150 us power-up at every point of a sweep, which took 38 s. Eight
temperatures and the corner's own now have a power-up operating point each,
and the run stops when VBG lies more than 1 mV from the model's level or the
start-up is on.

4.2 A second root of the core equations
---------------------------------------

The first solver bracketed I2 between the ends of the PNP law's current range.
With an amplifier offset larger than I2 R2 at the low end, I1 falls to zero
there and the balance of the equations turns negative again, so the bracket
held two roots, or none that it could see. A test drawing 2000 dice with a
0.5 mV offset sigma failed on a die with 1.56 mV. The solver now scans down from the highest
current, where the balance is negative, to the first positive value, which
brackets the working point alone.

5. Trim
=======

5.1 Fine unit sized for two heads
---------------------------------

The kit's res_high_po model holds one head of 345.8 Ohm um over
(w_eff + 0.156 um), at one terminal, and not one at each end. Sized for
two heads, the fine unit of the trim string would be l = 7.27 um, and the
kit's formulas then give a step of 0.98 mV at tt and VBG = 1.300 V, below
the 1.08 mV needed. The unit is l = 8.31 um (543.5 Ohm at 27 C, one head of
58.8 Ohm), and trim_path gives steps of 1.085 to 1.089 mV at tt.

5.2 Leakage of 5 V switches in the tree
---------------------------------------

tree_dc at ff_hot with nfet_g5v0d10v5 switches put VREF 1.40 mV low at code
-64 with w=8 l=1, and 0.73 mV low with w=4 and l=0.5 or l=1, against
0.3 mV allowed. The shift followed the width and not the length, so it is
the junction leakage of the tree's diffusions, drawn from the string's
taps, rather than channel leakage through the off switches. The tree now
uses native nfet_05v0_nvt switches of w=2 l=1, whose junctions leak far
less. VREF moves by 0.088 mV at ff_hot, and the seven levels in series
measure 21.4 kOhm there.

5.3 Switch noise in .noise
--------------------------

tree_noise at tt, with no drain current, reads the tree's native switch at
0.03 of 4kT times its on-resistance, a native switch of w=8 l=1 as nan, and
an nfet_g5v0d10v5 of w=8 l=1 at 0.74 (0.72 and 0.75 at ss_cold and
ff_hot). Neither device is honest, so a noise bench must count the tree as
a resistor of its on-resistance at the operating point (tree_dc reads it
with a 1 A probe between VREF and the selected tap) and leave the switches'
own contributions out of the sum. A nan in one contribution makes the
total nan.

5.4 Shifter leakage when hot
----------------------------

shifter_dc at ff_hot drew 2.6 nA from VDD in the default state while its
pull-downs and output NMOS had l=0.5, because each of those 5 V NMOS leaked
0.7 to 1.4 nA when off. Every device that is off in the default state now
has l=1, and the idle current at ff_hot is 0.25 nA from VDD and 0.08 nA
from VDDL.

5.5 Shifter output on a fast supply ramp
----------------------------------------

With VDDL at 0 V, a 1 us VDD ramp at tt lifted OUT to 0.41 V, because the
latch node A lagged VDD and opened the output PMOS. Gate capacitors from A
to VDD and from B to VSS now bias the latch during the ramp, and OUT stays
at or below 6.0 mV for ramps of 100 ns, 1 us and 10 us at every corner.

5.6 Hold time of the code sweep
-------------------------------

trim_path with each code held for 4 us at ss_cold moved VREF by up to
0.050 mV in the last quarter of a hold, and read the steps as 1.065 to
1.119 mV against 1.093 to 1.096 mV when settled. The tap's resistance in
the string (up to about 80 kOhm) and the tree's, on the 10 pF load, set a
time constant near 1 us. Each code is now held for 8 us, and the same
movement is at most 0.004 mV.

5.7 Code sweep of the whole reference
-------------------------------------

top_codes at tt first held each code for 2 us and read the steps as 0.87 to
1.31 mV. Code 0 read 0.2 mV high, because every bit changes there and VREF
was still settling from the brief pass through other taps. Each code is
now held for 5 us and read over its last microsecond, which gives 1.077 to
1.096 mV at tt. A residue of about 6 uV alternates between even and odd
codes, against 1.085 to 1.089 mV from trim_path with 8 us holds. The rows
that read the sweep (trim_step, model_trim, the trim search) allow far
more than that, so the shorter hold keeps the 33 runs of the trim search
in CI short.

5.8 Measured values held to seven digits
----------------------------------------

ngspice stores the result of a ``meas`` with seven significant digits and
``echo`` prints six, so the first code sweep read every step as a whole
number of microvolts (1.305 mV exactly). The sweep now writes VREF and the
seven code pins to its raw file, and ``ankor.trim.from_waveforms`` finds
each code from the pin voltages and averages VREF over its last
microsecond in double precision.

5.9 A trim search that read every code
--------------------------------------

The trim bench first swept all 128 codes at 27 C on every sample and then
powered the trimmed reference up at nine temperatures. Its 33 runs took
6733 s of the first whole CI run, which then lasted 32 minutes. The same
run failed the trimmed row at ss_cold, where the curve's 27 C point and the
sweep's value at the chosen code differed by 57 uV against a same-sample
check of 50 uV. The sweep reads a code 5 us after the last change of the
pins and the curve 45 us after a power-up, so a few tens of microvolts
between them are settling and not another sample. The search now reads the
untrimmed VREF, guesses the code from a nominal step of 1.09 mV, and reads
nine codes around the guess (``ankor.trim.search``), moving the window if
the nearest code lies on its edge. The curve has seven temperatures, and
the same-sample check allows 0.2 mV, a fifth of a step, against about
10 mV between two samples.

6. Supply edges and code pins
=============================

6.1 Supply edges through the follower's drain and the switch gates
------------------------------------------------------------------

A supply step from 2.7 to 3.6 V in 1 us moved VREF by 27.3 mV and VBG by
14.8 mV at tt (top_line, ``signoff sim`` on the schematic top of commit
cff5d38, extracted core). Two paths shared it. With the follower's drain on
a quiet source VREF still moved 23.1 mV, and with the shifters on a quiet
source 8.8 mV (Ankor design review, R-1). The follower's drain sat on
VDD, and its gate-drain capacitance put the edge onto VG and so onto VBG.
The shifters' output stages ran from VDD, so every switch gate of the tree
that was high rose with the supply, and its overlap and channel charge
went straight into the string's taps. The follower's drain now has a
native cascode whose gate VN is one NMOS diode above VBG, and the
shifters' outputs swing to VH, a native follower below VN. Neither rail
is referred to VDD. The same step now moves VREF by 3.1 mV at tt, 3.4 mV
at ss_cold and 5.4 mV at ff_hot (VBG 4.4, 4.0 and 9.2 mV), and a 10 us
edge by at most 1.9 mV (CI run of commit 1e0518e). The PSRR at 100 kHz
rose from 31.0 to 45.9 dB at tt. The row ``line_step`` keeps the case.

6.2 A rail that waited for the bias
-----------------------------------

The first VN came from IB/2 through 2.4 MOhm of res_xhigh_po into VBG, with
1.8 pF on VN. On a 1 us supply ramp VN took about 5 us to charge, while the
start-up had already lifted VG to 2.2 V with no drain room under the
follower. VBG then jumped to 1.56 V once VN arrived, and VREF overshot its
final value by 118 mV at tt (top_ramp, 1 us). The same string also landed
on a false operating point of hundreds of volts in top_tran at ss_cold
with VDDL at 0 V, which drew 8.5 uA more (section 3.1). VN now comes from a
g5v0d10v5 diode above VBG, which holds it at about 70 kOhm without a
reservoir, and a g5v0d10v5 device fed from START feeds the follower's
drain while the start-up runs. The 1 us ramp overshoots by 0.14 mV at tt
and at most 0.37 mV at any corner and ramp.

6.3 Code changes through the gate rail
--------------------------------------

With VH on a native follower alone, a code change charged up to 1 pF of
switch gates from VH, which dipped by 0.28 V. Through the follower's gate
that took VN and VBG down by tens of millivolts for a moment, and the code
sweep (top_codes at tt) read steps of 1.039 to 1.132 mV, alternating
between even and odd codes, against 1.077 to 1.096 mV before the rail. The
follower's gate now sits behind 190 kOhm and 1.8 pF, and VH has 3.6 pF of
its own, so the dip is 0.15 V and the sweep reads 1.064 to 1.109 mV. The
largest excursion of VREF beyond the two codes' values through a code
change fell from 16.3 mV (shifters on VDD, top_code_step on commit
cff5d38) to 2.8 mV at tt (CI run of commit 1e0518e).

6.4 A code pin set without VDDL
-------------------------------

The latch's pull-down in each shifter took its gate from the raw pin. With
VDDL at 0 V and every pin held at 1.98 V through 1 kOhm, the pull-downs
flipped all seven latches, so the code read -1 and VREF fell by 1.087 mV
at tt (top_pins on a copy with the old gate). A second inverter on VDDL
now drives that pull-down, so every gate that a pin reaches is bounded by
VDDL, and the same case moves VREF by nothing that the run resolves. The
rows ``pins_no_vddl`` and ``shifter_pins_no_vddl`` keep it.

7. Current output
=================

7.1 A trim of 247 mirror units slowed every bench
-------------------------------------------------

The first trim was a binary current mirror of identical PMOS units (w=1
l=16) at 14 nA each: 72 for the V-to-I's output device, 112 fixed and 63
steered. Added to the whole reference, those 247 devices took a top_tran
run at tt from 5.9 s to 10.5 s (ngspice alone on one core), and six more
level shifters added 1.3 s, so CI would have run well past 30 minutes. The
trim now splits the code into three coarse bits of 1, 2 and 4 units at
u = I/9 and three fine bits taken from an NMOS divider of eight units fed
by one, which needs 32 PMOS units, 15 NMOS units and 12 switches for the
same weights, (113 + n) u/8 into SUM. A wider device does not stand in for
several units: one w=32 PMOS carried 71 nA where 32 units of w=1 carried
276 nA at the same gate voltage, and a w=32 nf=32 device 102 nA, so every
ratio is a count of identical w=1 units.

7.2 Unit output conductance against the count ratio
---------------------------------------------------

The PMOS units' drains first sat on their loads: X at VBG (about 1.3 V)
for the V-to-I's units and SUM (about 1 V) for the trim's. A w=1 l=16 unit
at 0.11 uA moves by 1.8 % per volt of drain voltage at tt, so 0.3 to
0.45 V between X and SUM put the trim's ratio about 0.5 to 0.8 % off its
counts, which the model could not know.
Each group of units now has a PMOS cascode on PC, the main amplifier's
cascode line, so every unit's drain sits one Vsg above PC. In a bench of
the trim alone, with X held ideally, SUM then agrees with the count ratio
within 0.01 % at tt, ss_cold and ff_hot, and the model's IBIAS0 lies within 0.12 % of the
transistors' at every code and corner.

7.3 NMOS switches starved into SUM
----------------------------------

SUM sits at the sink stacks' gate voltage, 0.9 to 1.1 V. A coarse group
steered into it through an NMOS switch gated from VH (2.03 V) passed only
32 nA of its 115 nA unit at tt in a bench of the trim alone, so the step from code -25 to -24 fell
instead of rising. The coarse switches are PMOS devices, each in its own
n-well on its group's node, turned on by a low gate. The fine groups sink
current out of SUM, so their NMOS switches pull their own node down and
still work.

7.4 V-to-I start-up, margin and settling
----------------------------------------

The runs below are top_tran and loop-gain benches of copies of the whole
reference with the V-to-I in it, made while the cell was designed. The
first tails of the V-to-I's amplifiers were long-channel stacks on PB and
NB, whose gate load slowed the reference's start-up by 1 us at tt.
Short, narrow tails now cost 0.13 us. The second amplifier's Miller
capacitor gave a right-half-plane zero and only 6 dB of gain margin, and
three resistor units in series with it (one on the first amplifier) raised
that to 14 dB and 73 degrees at tt. At ss_cold the output current first
settled in 27 us, because PI starts near VDD and slews 0.65 V on about
8 pF of unit gates, so the first amplifier's tail went from IB/2 to IB.
The V-to-I's own current still peaks 73 % above its final value for about
3 us during an ss_cold power-up. The sinks' gate line filters it, and
IBIAS0 overshoots by 5.8 % there (row ``iout_ramp_overshoot``, limit 10 %).

7.5 A pin edge through the cascode's gate
-----------------------------------------

In a bench of the sinks alone, a 3 V edge in 100 ns on one IBIAS pin
reached the sinks' common cascode gate NC through the cascode's gate-drain capacitance and moved it by
20 mV, which moved the other outputs by 6.6 %. NC now has 11 pF of MIM
capacitance, and the cascodes are w=4 l=2. The same edge moves IBIAS1 by
0.16 % at most (row ``iout_isolation_current``).

7.6 An opened pin dips the other outputs
----------------------------------------

When a running pin is opened, its stack leaves saturation and draws its
channel charge, about 0.3 pC, from SUM, which dips by about 11 mV. The
other outputs fall by 8.6 % at tt, 9.1 % at ss_cold and 7.8 % at ff_hot
(top_iiso, CI run of commit b81bf03) and recover within a few
microseconds. In runs of the sinks alone, 100 pF more on SUM still left a
dip of 2 %, and a filter on each output's gate would break the settling
row. A pin left open has no effect once
settled (0.002 % on IBIAS1), which row ``iout_isolation_current`` judges,
and the datasheet states the dip (section 10.6). A keeper that holds a
starved pin near its stack's foot was sketched and not built.

7.7 A client powered before the reference
-----------------------------------------

The first top_tran with the client diodes read an IBIAS0 peak 1546 % over
its final value, because the clients' supplies stood at 3.3 V from time
zero and charged the pins through their diodes while VDD ramped. In a
transient the clients' supplies now rise with VDD's 10 us ramp, and they
hold their DC value for operating points.
