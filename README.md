# Ankor

Ankor is a 1.2 V bandgap voltage reference IP on SKY130 for
power-management chips. It runs from a 2.7 to 3.6 V rail over -40 to 125 C,
drives a 10 pF MOS gate load, and draws about 26.6 uA at tt (section 2). It
starts untrimmed at 1.200 V, with an output error before trim budgeted at
36 mV of 3-sigma mismatch spread plus 20 mV of corner shift. One
chip-level trim code, loaded later through seven pins at logic levels,
then brings VREF within a few millivolts of 1.200 V over temperature. The
same core sets four current sinks of 1.000 uA for the regulators' bias
trees, trimmed by a second code on six pins and flat within about 1 %
from -40 to 125 C.

The core is an emitter-side Kuijk loop with a 1:8 pair of substrate PNPs and
res_high_po ratio resistors. A PMOS-input folded cascode amplifier with
1400 um2 input devices holds the loop's offset near 0.59 mV sigma at tt
(section 2.5), and a native NMOS follower under a native cascode drives
the core. A pair of res_high_po resistors Rp from A and from B to VSS
scales the bandgap voltage VBG to 1.30 V, so that a trim string below it
can reach 1.200 V from any die in the untrimmed window. VREF is taken from
one of the string's 128 taps through a tree of native NMOS switches, whose
code comes from the pins TRIM0 to TRIM6 through level shifters from the
logic supply VDDL. A small rail cell makes VN, one NMOS diode above VBG,
for the cascode's gate, and VH, about 2.0 V, for the shifters' outputs, so
neither the follower's drain nor the switch gates follow VDD and a supply
edge inside the range moves VREF by a few millivolts. With VDDL absent or
the code at 0, the untrimmed tap is selected, even with the pins driven
high. A constant-Vgs/R bias on res_xhigh_po feeds the amplifier, and a
resistor-fed start-up wakes the bias and the core, lifts the follower gate
only until the core conducts, and then turns itself off. The amplifier, the
PNP array and the core resistors are drawn, and every whole-reference
figure is simulated on their extracted netlists. The current output makes
VBG/R_F + (VBG - VA)/R_X from the core's nodes with gates only, in which
the second term cancels the res_high_po coefficient, scales it through a
mirror and divider of identical units set by ITRIM0 to ITRIM5, and sinks
it on IBIAS0 to IBIAS3 through cascoded mirrors. An error model of the
core, the string and the current output (`ankor/model.py`), built from
block runs at the same corner and the design's counts, agrees with the
transistors' VREF within 0.13 mV at every code and corner, and with their
IBIAS0 within 0.12 %. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

    VDD ──┬──────────────┬─────────────────────────┬──────────────────┬───────────────────┐
          │              │                         │                  │                   │
       ┌──┴───┐  PB PC   ┌┴────────────┐   OUT=VG  ┌┴─────────┐  VN ┌──┴──────────┐        │
       │ bias ├──NB NC──►│ amp [drawn] ├──────────►│ follower │◄────┤ rail        │◄─ PB NB│
       └──┬───┘          │ folded      │           │ cascoded │     │ VN: diode   │        │
          │              │ cascode     │           └────┬─────┘     │ above VBG   │        │
          │   ┌─────────►│ PMOS input  │                │ VBG ─────►│ VH: follower├─VH─┐   │
          │   │          │             │                │           └─────────────┘    │   │
          │   │          │             │                ├──► string ──T0..T127──► tree ──► VREF (10 pF gate load)
       ┌──┴───┴──┐ INP=A │             │ INN=B   ┌──────┴────────┐                 ▲   │   │
       │ startup ├─START►│             │◄──┐     │ rnet [drawn]  │    S0..S6, SB0..SB6 │   │
       └─────────┘   │   └─────────────┘   │     │ R1: VBG to A  │         ┌───────┴───▼───┴┐
       lifts PB, VG  │                     │     │ R2: VBG to B  │         │ shifter x7     │◄── VDDL
       senses NB,    A ◄───────────────────┼─────┤ R3: B to EB   │         │ VDDL to VH     │◄── TRIM0..TRIM6
       VBG           │                     B ◄───┤ Rp: A, B to VSS│         └────────────────┘
                     │                           └──────┬────────┘
                  ┌──┴───────────────┐                  │ EB
                  │ pnp_array [drawn]│◄─────────────────┘
                  │ Q1 centre, Q2 x8,│
                  │ 16 dummies       │
                  └──────┬───────────┘
    VSS ─────────────────┴────────────────────────────────────────────────────────────────

    Current output
                     ┌───────────────┐  PI  ┌──────────────────┐  SUM  ┌──────────────┐
    VBG, A ─────────►│ vtoi          ├─────►│ itrim            ├──────►│ isink        ├──► IBIAS0..IBIAS3
    PB, NB ─────────►│ X held at VBG,│◄──X──┤ 9 MP units, 15   │       │ SUM/2 a pin, │    (sinks to VSS)
                     │ Y at VA, R_F, │      │ fixed, 3 coarse  │  PB ─►│ cascoded     │
                     │ R_X           │  PC ►│ and 3 fine bits  │       └──────────────┘
                     └───────────────┘      └────────▲─────────┘
                                                     │ IS0..IS5, ISB0..ISB5
                                            ┌────────┴─────────┐
                                    VDDL ──►│ shifter x6       │◄── ITRIM0..ITRIM5
                                      VH ──►│ VDDL to VH       │
                                            └──────────────────┘

The cells are hand-written SPICE subcircuits in `ip/`, except `rnet.sp` and
`string.sp`, which `ip/resistors.py` writes, and `tree.sp`, which
`ip/tree.py` writes. The top `ip/ankor.sp` wires them with estimated wire
loads for the routing between cells. The cells marked drawn have a Magic
script each in `layout/`. The follower, the rail, the string, the tree, the
shifters and the current output are not drawn yet.

The top subcircuit `ankor` has the pins below.

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and PNP collectors |
| VREF | output | 1.2 V reference, for MOS gates only (no DC load) |
| VDDL | supply | logic supply of the code pins, 1.62 to 1.98 V, or 0 V while absent |
| TRIM0 to TRIM6 | inputs at VDDL levels | trim code, two's complement, TRIM6 the sign; code 0 is the untrimmed tap, a positive code raises VREF by about 1.09 mV a step |
| IBIAS0 to IBIAS3 | outputs, current sinks to VSS | 1.000 uA each once trimmed, for any pin voltage from 0.5 V to VDD; a pin may be left open |
| ITRIM0 to ITRIM5 | inputs at VDDL levels | current code, two's complement, ITRIM5 the sign; code 0 is untrimmed, a positive code raises the current by 1/145 of its untrimmed value a step |

The table lists each cell with its ports.

| Cell | Ports | Content |
|---|---|---|
| ankor | VDD VSS VREF IBIAS0..IBIAS3 VDDL TRIM0..TRIM6 ITRIM0..ITRIM5 | top level |
| bias | VDD VSS PB PC NB NC | Vgs/R reference on 700 kOhm of res_xhigh_po_0p35, 1 uA, NB leg at 2 IB, PC leg, wide-swing NC leg |
| startup | VDD VSS PB VG NB VBG START | 4 MOhm feed, PB wake limited to about 1 uA, VG lift that stops once 0.95 VBG passes a threshold, series release on NB and 0.95 VBG |
| amp | VDD VSS INP INN OUT PB PC NB NC START | PMOS-input folded cascode, NB-limited START pull on the mirror gate, two 30 x 27.5 um MIM units to VSS (3.3 pF) |
| follower | VDD VN START VG VBG VSS | two nfet_05v0_nvt, W/L 100 in all, under a native cascode on VN, and a drain feed from START during start-up |
| rail | VDD VSS PB NB VBG VN VH | VN one NMOS diode above VBG on IB/2, VH a native follower below it with 3.6 pF, neither referred to VDD |
| pnp_array | EA EB VSS | 5 by 5 pnp_05v5_W3p40L3p40, Q1 at the centre, eight Q2 around it, a ring of 16 dummies |
| rnet | VBG A B EB VSS | R1 = R2 = 10.234 R3 of res_high_po_1p41 (units of l = 46 um, trims split at the row's ends), Rp of 20 res_high_po_0p35 units of l = 202 um from A and from B |
| string | VBG T0..T127 VSS | 52 long units below T0, 127 res_high_po_5p73 fine units of l = 8.31 um, one unit and a segment above T127, about 2 uA |
| tree | T0..T127 S0..S6 SB0..SB6 VREF VSS | binary tree of 254 native NMOS switches, w=4 l=1 |
| shifter | VDD VH VDDL VSS IN OUT OUTB | VDDL-to-VDD latch with a defined low side and two VDDL inverters ahead of it, outputs swinging to VH, one per code bit of either code |
| vtoi | VDD VSS VBG A PB NB PI X | I = VBG/R_F + (VBG - VA)/R_X, R_F 13 and R_X 27 units of res_high_po_0p35 (l = 120.6 um); native-input amplifier holding X at VBG through PI, PMOS-input amplifier gated from A holding Y at VA |
| itrim | VDD VSS PI PC X S0..S5 SB0..SB5 SUM | identical w=1 l=16 PMOS units on PI under PC cascodes: 9 into X, 15 fixed into SUM, coarse groups of 1, 2 and 4 switched by PMOS pairs, one into an eight-unit NMOS divider whose groups of 1, 2 and 4 leave SUM while their bit is low |
| isink | VDD VSS PB SUM IBIAS0..IBIAS3 | two reference and four output units, each a stack of three w=24 l=20 NMOS under a w=4 l=2 cascode, wide-swing cascode bias on one PB unit, 11 pF on it |

## 2. Results

### 2.1 The specification's rows

The table below holds the specification's rows from the CI run of commit
b81bf03 (`bash .ci/run` in a clean clone with an empty HOME on 2026-12-26),
read from that run's `build/signoff/ankor/spec/values.csv`. Every row is
taken untrimmed, at code 0 with the code pins driven from VDDL, and with
the current output running at its code 0, each IBIAS pin feeding a bias
tree's PMOS diode. The corners come from the extracted netlists of the
drawn cells (amp, pnp_array, rnet), with the other cells as schematics.
signoff labels them "schematic" in values.csv all the same, and the run's
`cells.spice` is the record of what was simulated. The model row compares
the error model's VREF with its bench's own run of the whole reference.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output voltage, typical corner (V) | 1.144 to 1.256 | 1.1999 | | | met |
| Output voltage, every corner (V) | 1.144 to 1.256 | 1.1999 | 1.1978 | 1.1949 | met |
| Corner shift from tt (mV) | at most 20 | | -2.2 | -5.0 | met |
| Box-method TC, -40 to 125 C (ppm/C) | at most 50 | 21.75 | 24.51 | 22.04 | met |
| Mean +- 3 sigma under mismatch, 30 samples (mV) | 1144 to 1256 | 1181.6 to 1221.2 | 1179.6 to 1219.1 | 1175.1 to 1217.0 | met |
| Output sigma under mismatch, 30 samples (mV) | at most 12 | 6.60 | | | met |
| Amplifier offset sigma, 30 samples (mV) | at most 0.8 | 0.562 | | | met |
| PSRR at DC (dB) | at least 45 | 81.7 | 80.1 | 65.8 | met |
| PSRR at 100 kHz (dB), stretch | at least 30 | 46.2 | 36.7 | 45.3 | met |
| Loop phase margin (deg) | at least 55 | 81.6 | 81.7 | 81.6 | met |
| Start-up and settling to 1 % after a 10 us ramp (us) | at most 50 | 19.0 | 18.1 | 22.6 | met |
| Supply current (uA) | at most 40 | 26.56 | | | met |
| Output noise, 10 Hz to 100 kHz (uVrms), stretch | at most 200 | 187.3 | 170.4 | 215.7 | missed at ff_hot |
| Model VREF less the transistors' (mV) | -3 to 3 | 0.025 | 0.028 | 0.123 | met |
| Start-up with 2.4 mV offset of each sign, -40 and 125 C, 2.7 and 3.6 V, slowest of 8 (us) | at most 50 | 27.6 | 30.8 | 24.3 | met |

The noise stretch row misses at ff_hot, where the amplifier dominates, and
it is printed and gates nothing. The noise figure counts the thermal noise
of every res_xhigh_po body, which the kit's models leave silent (5.8 uVrms
of the 215.7 at ff_hot, 2.9 of the 187.3 at tt). The switch tree is counted
in it as its on-resistance from the operating point, because its switches
carry no current and their channel noise in `.noise` is not 4kTR. The
supply current rose from 20.50 uA with the current output, which takes
6.06 uA of it (section 2.3).

### 2.2 Trim, supply edges, ramps and the logic supply

These are the project's own rows beside the specification's, from the same
CI run. The code reaches the reference through its pins, driven to VDDL or
VSS through 1 kOhm with 5 ns edges.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VREF through 2.7 to 3.6 V supply edges of 1 us, both ways (mV) | at most 10 | 4.60 | 5.59 | 6.99 | met |
| The same with 10 us edges (mV) | at most 10 | 1.59 | 1.75 | 1.91 | met |
| VREF with VDDL at 0 V and every code pin at 1.98 V, less code 0 (mV) | within 0.5 | 0.000 | 0.000 | 0.000 | met |
| Shifter output with VDDL at 0 V and its input at 1.98 V (uV) | within 100 mV | 0.36 | 0.49 | 0.53 | met |
| VREF with VDDL at 0 V (V) | 1.144 to 1.256 | 1.1999 | 1.1978 | 1.1949 | met |
| VREF at code -64 (V) | at most 1.140 | 1.1304 | 1.1279 | 1.1263 | met |
| VREF at code +63 (V) | at least 1.260 | 1.2684 | 1.2666 | 1.2626 | met |
| Smallest and largest step (mV) | 0.3 to 1.2 | 1.064 to 1.112 | 1.063 to 1.119 | 1.060 to 1.102 | met |
| Model against transistors, worst of 128 codes (mV) | at most 0.5 | 0.024 | 0.027 | 0.110 | met |
| Trimmed at 27 C, worst distance from 1.200 V over -40 to 125 C (mV) | at most 6 | 2.18 | 3.30 | 2.52 | met |
| The same, worst of 30 samples (mV) | at most 6 | 5.55 | | | met |
| VREF moved by off-switch leakage (mV) | at most 0.3 | 0.027 | 0.030 | 0.134 | met |
| Shifter output with VDDL at 0 V (uV) | within 100 mV | 0.009 | 0.062 | 0.015 | met |
| Shifter output while VDD ramps, VDDL at 0 V (mV) | within 100 mV | 1.8 | 1.8 | 1.6 | met |
| VREF overshoot after a 1 us, 10 us and 1 ms ramp (mV) | at most 60 | 0.14, 0.13, 0.16 | 0.14, 0.55, 0.38 | 0.08, 0.08, 0.07 | met |
| Settling to 1 % after the ramp's end (us) | at most 50 | 14.2, 9.0, 0 | 11.6, 8.1, 0 | 17.4, 12.6, 0 | met |
| Noise of a lone res_xhigh_po with its noise pair, against 4kT/R (%) | within 1 | -0.0004 | -0.0005 | -0.0003 | met |

The rows below have no limit. They print VREF's source impedance and its
behaviour through a code change while the reference runs, which the
datasheet states (sections 4.2 and 6.2), and the model's VREF sigma from
its 30 block mismatch samples at the corner's temperature.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Source impedance at DC, code 0 (kOhm) | 69.6 | 70.8 | 70.8 |
| Source impedance at DC, code -64 (kOhm) | 94.5 | 98.6 | 93.0 |
| Source impedance at DC, code +63 (kOhm) | 42.2 | 40.4 | 46.3 |
| Source impedance at 100 kHz, code 0 (kOhm) | 71.9 | 72.8 | 73.6 |
| Largest excursion beyond the two codes' values through a code change (mV) | 2.85 | 2.34 | 4.28 |
| Settling to 0.5 mV of the new value (us) | 5.21 | 5.62 | 5.08 |
| Model's VREF sigma from 30 block samples (mV) | 6.79 | 6.86 | 6.98 |

The trim search aims every die at 1.202034 V at 27 C, that is 1.200 V plus
the offset of the model's nominal tt curve at 27 C from the midpoint of its
extremes (`ankor/trim_target.json`, written by `make trim-target`). At tt
the nominal curve spans 4.29 mV over temperature, so half of it and the
chosen code's residue make the 2.18 mV of the row. Over the 30 samples the
trimmed error runs from 2.31 to 5.55 mV. The worst sample keeps code +12,
and its own curve spans 7.3 mV, a bow that one code at one temperature
cannot correct.

With the current output the 1 us supply edge moves VREF by 1.5 to 2.1 mV
more than in the CI run of commit 1e0518e before it (3.12, 3.45 and
5.43 mV). The path of the extra coupling was not traced, and the row keeps
3 mV of margin.

The planted faults were caught in the same run. The start-up's wake device
on NB fails row `startup` at every corner (150 us, the run's length). One
Q2 emitter strapped to the base ring fails row `model` at every corner
(27.0 to 46.4 mV), because the transistors' VREF falls while the model
keeps the design's 1 to 8. The tree switch of code +20 wired to its
neighbour's tap fails row `trim_step` at every corner (steps of -0.007 to
2.19 mV) and row `model_trim` (1.10 to 1.17 mV), because the model takes
its tap ratios from the string's counts. R_X wired from 13 of its 27 units
fails row `model_iout` at every corner (13.9 to 19.3 % against 1 %).

The run took 26.4 minutes on the eight cores of the project's machine, and a
later run of the same code with these documents (commit 46c8f00) 28.1
minutes, with the same figures.

### 2.3 Current output

The current output's rows come from the same CI run. Each IBIAS pin is
loaded by a PMOS diode (pfet_g5v0d10v5, w = 4 um, l = 4 um) to a client
supply of its own, except where a row drives the pin.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| IBIAS0 at current code -32 (uA) | at most 0.95 | 0.791 | 0.713 | 0.887 | met |
| IBIAS0 at current code +31 (uA) | at least 1.05 | 1.233 | 1.110 | 1.382 | met |
| Smallest and largest step (%) | 0.2 to 1.0 | 0.574 to 0.886 | 0.572 to 0.885 | 0.576 to 0.887 | met |
| Model against transistors, worst of 64 codes (%) | at most 1 | 0.066 | 0.035 | 0.114 | met |
| Trimmed at 27 C, worst distance of any output from 1.000 uA over -40 to 125 C (%) | at most 3 | 0.86 | 0.69 | 0.74 | met |
| The same, worst of 30 samples (%) | at most 3 | 1.36 | | | met |
| IBIAS0's change over its pin from 0.5 V to VDD, and over VDD from 2.7 to 3.6 V (%) | at most 0.5 | 0.125, 0.010 | 0.036, 0.007 | 0.335, 0.054 | met |
| VREF's change while IBIAS0 steps 0.5 V to VDD in 100 ns, and once it is open (mV) | at most 0.5 | 0.018, 0.021 | 0.016, 0.019 | 0.016, 0.018 | met |
| IBIAS1's change in the same cases (%) | at most 0.5 | 0.126, 0.002 | 0.080, 0.002 | 0.163, 0.002 | met |
| IBIAS0 with VDDL at 0 V and every ITRIM pin at 1.98 V, against code 0 (%) | within 0.25 | 0.000 | 0.000 | 0.000 | met |
| IBIAS0 settled to 1 % after the 10 us supply ramp (us) | at most 50 | 25.3 | 28.3 | 26.3 | met |
| IBIAS0's peak over its final value after the ramp (%) | at most 10 | 2.2 | 5.8 | 1.8 | met |

The supply row holds with the supply settled: bench top_icomp reads IBIAS0
over the last 2 us of each level of a staircase from 2.7 to 3.6 V, at least
18 us after the level's 1 us edge. While VDD moves inside its range the
outputs are not held. They dip on a rising edge and rise on a falling one,
by far more than these limits, for several microseconds, and no row judges
them; the ramp rows judge the power-up alone.

The current trim aims at 1.005195 uA (`ankor/itrim_target.json`, written
by `make itrim-target`), 1.000 uA times the model's nominal tt curve at
27 C over the midpoint of its extremes. The search kept codes -2, +13 and
-18 at tt, ss_cold and ff_hot. Over the 30 samples the untrimmed IBIAS0
has a sigma of 1.09 % at 27 C, the codes run from -5 to +1, and the three
other outputs stand 0.22 % sigma from IBIAS0 (90 readings at 27 C). VREF's
change once the pin is open is the reference's own settling between the
two readings, 80 us apart. The current output adds 6.06 uA to the supply
current at tt, and its devices and capacitors take about 19,000 um2 before
layout (datasheet, section 10.7).

### 2.4 Drawn cells

Each drawn cell has its own configuration of kind analog, in which DRC,
LVS and one row on the cell alone are judged on the extracted netlist at
the three corners. The table gives the same CI run.

| Cell | Row | Limit | tt | ss_cold | ff_hot | DRC, LVS | Area (um2) |
|---|---|---|---|---|---|---|---|
| amp | DC gain into the follower gate (dB) | at least 70 | 101.9 | 104.0 | 86.1 | 0 errors, match | 28872 |
| pnp_array | delta-VBE over VT ln 8 at equal currents | 1.006 to 1.018 | 1.0115 | 1.0117 | 1.0123 | 0 errors, match | 1054 |
| rnet | R1 over R3 | 10.224 to 10.244 | 10.2342 | 10.2345 | 10.2337 | 0 errors, match | 19155 |

The amplifier's pair is a common-centroid ABBA/BAAB quad in one n-well tied
to TAIL with end dummies, and its sinks and mirror stacks are interleaved
with end dummies. The PNP array is 5 by 5, with Q1 at the centre, the eight
Q2 units around it and a ring of 16 dummies, and EA joins at Q1's emitter.
The resistor row holds every l=46 unit of R1, R2 and R3 in one guard ring,
R3 at its centre with unit neighbours on both sides, and each resistor's
trim split into two halves at the row's ends beside dummies of their
length. The Rp pair lies in a row of its own under it, interleaved, and B
is taken at R3's top terminal. Pictures are in `doc/amp_layout.png`,
`doc/pnp_array_layout.png` and `doc/rnet_layout.png` (`make plots`).

### 2.5 Records outside CI

The records below are kept in `doc/` with the run that made them.

| Record | Target | Result |
|---|---|---|
| Crossings of the ranges (`doc/crossings.rst`) | `make crossings` | commit b81bf03, 19 minutes: 16 crossings, among them ss at 3.6 V and -40 C and ff at 2.7 V and 125 C, with no miss; code +63 at least 1.262 V, fold margin at least 134.5 mV, start-up overshoot at most 0.36 %, 1 us line step at most 4.8 mV, IBIAS0 settled within 38.8 us and within 0.371 % over its pin voltage and the supply |
| 300 mismatch samples at tt (`doc/mismatch.rst`) | `make mismatch` | commit 1e0518e, VREF sigma 6.92 mV (95 %: 6.41 to 7.53), offset sigma 0.589 mV (95 %: 0.545 to 0.640) |
| Model sweep over corners (`doc/model_sweep.rst`) | `make model-sweep` | commit 474c8a6, 110 minutes: 10,000 dice at each corner from 300 block samples there, trimmed as bench trim trims; trimmed error mean + 3 sigma 5.22, 5.94 and 4.71 mV at tt, ss_cold and ff_hot, worst 7.48, 7.81 and 6.95 mV; untrimmed sigma 6.66 mV at tt against 6.92 mV from the transistors |
| Trim target (`ankor/trim_target.json`) | `make trim-target` | 1.202034 V from the model's tt curve |
| Current trim target (`ankor/itrim_target.json`) | `make itrim-target` | 1.005195 uA from the model's tt curve at code 0, commit d9eec3c |
| Datasheet curves (`doc/*.png`) | `make datasheet`, `make trim-plots` | VREF and IBIAS0 against code, the trimmed samples of both, supply ramps and IBIAS0 against its pin voltage from the CI run of commit b81bf03; VREF against temperature, mismatch histogram, PSRR, loop gain, start-up and noise density from `python3 records/datasheet.py` on commit 5509ad3, before the current output |

Two aims of the design are not met. The slowest start-up with a 3-sigma
offset takes 30.8 us (ss, 125 C, 2.7 V) against an aim of 25 us, because
the start-up stops lifting the follower gate once the core conducts. The
row allows 50 us. The noise stretch row misses at ff_hot. Both are
described in the design failures (sections 1.4 and 1.6). The model's sweep
also shows that the trimmed row holds at mean plus 3 sigma at every corner
but not for every die: 1.26 % of its dice at ss_cold and 0.51 % at tt end
more than 6 mV from 1.200 V, through each die's own drift with
temperature, which one code at 27 C cannot correct (datasheet, section
6.4).

## 3. Use

The commands below serve the project.

| Command | What it does |
|---|---|
| `make` | characterises the reference at tt with every bench and prints the table (`make CORNER=ss_cold` for another corner) |
| `make layout` | draws the amplifier, the PNP array and the core resistors into `build/gds/` |
| `make test` | runs the pytest cases, draws the layout, then runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs the short benches at the crossings of the ranges and writes `doc/crossings.rst` |
| `make mismatch` | runs 300 mismatch samples at tt and writes `doc/mismatch.rst` |
| `make model-sweep` | runs bench trim at every corner and on its 30 samples, then the model bench with 300 block samples at every corner, takes 10,000 dice at each corner through the same trim search on the model and writes `doc/model_sweep.rst` (about 105 minutes) |
| `make datasheet` | reruns the two records above and the top benches, and draws the datasheet's curves into `doc/` |
| `make trim-target` | runs the model bench at tt and writes the trim target into `ankor/trim_target.json` |
| `make itrim-target` | runs bench model_iout at tt and writes the current trim target into `ankor/itrim_target.json` |
| `make trim-plots` | draws VREF and IBIAS0 against their codes, the trimmed samples of both, the supply ramps and IBIAS0 against its pin voltage into `doc/` from the last `signoff run` of `signoff/ankor.toml` |
| `make plots` | writes the layout pictures and the slowest start-up waveform into `doc/` |
| `make gmid` | sweeps the gm/ID tables in `gmid/` |

`make test` is what CI runs. It needs `signoff`, the sign-off command
installed on the project's machines, beside ngspice 45, Magic, Netgen,
KLayout and the sky130A PDK in `$PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints.

## 4. Files

The folders hold the following.

| Folder | Content |
|---|---|
| `ip/` | the cells and the top level |
| `layout/` | one Magic script for each drawn cell, and the picture script |
| `bench/` | ngspice testbenches, and the command benches (model, trim, noise) with their decks; `code_pins.sp` holds the code pins and the bias-tree clients that every bench puts on the IBIAS pins |
| `records/` | the scripts that make the records and pictures in `doc/` |
| `ankor/` | raw-file reader, box-method coefficient, spread statistics, bench post scripts, the error model, the trim code law and search, the two trim targets |
| `gmid/` | gm/ID tables of the 5 V devices and their sweep |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review findings, design failures, records and pictures |
