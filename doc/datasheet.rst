==============================================
Ankor 1.2 V bandgap voltage reference, SKY130
==============================================

1. Description
==============

Ankor is a trimmable 1.2 V bandgap voltage reference IP for
power-management chips on the sky130A PDK. It runs from a 2.7 to 3.6 V
supply over -40 to 125 C, drives a 10 pF MOS gate load at VREF and draws
26.6 uA at tt with its current output running. It powers up untrimmed within 36 mV of 3-sigma mismatch
spread plus 20 mV of corner shift around 1.200 V. One trim code on seven
pins, found once at 27 C, then holds VREF within 6 mV of 1.200 V from -40
to 125 C.

The core is an emitter-side Kuijk loop around a 1:8 pair of substrate PNPs
(pnp_05v5) with res_high_po ratio resistors, R1/R3 = 10.234. A pair of
resistors Rp from A and from B to VSS scales the bandgap voltage VBG to
1.300 V at tt. A PMOS-input folded cascode amplifier with large input and
load devices holds the loop's offset low, and a native NMOS source follower
drives the core. VREF is taken from one of the 128 taps of a res_high_po
string on VBG through a binary tree of 254 native NMOS switches. Seven level
shifters take the code pins TRIM0 to TRIM6 from the logic supply VDDL and
drive the tree. Neither the follower's drain nor the tree's switch gates
follow VDD. A native cascode holds the follower's drain below VN, one NMOS
diode above VBG, and the shifters' outputs swing to VH, a native follower
below VN, so a fast supply edge inside the range moves VREF by a few
millivolts. A constant-Vgs/R bias on res_xhigh_po feeds the
amplifier, and a resistor-fed start-up wakes the bias and the core, lifts
the follower gate only until the core conducts, and then turns itself off.

The string holds 52 long units (res_high_po_1p41, l = 46 um) below T0, 127
fine units (res_high_po_5p73, l = 8.31 um) from T0 to T127, and one long
unit and a 20 um segment above T127, and it draws about 2 uA. Code 0
selects T64, 0.9231 of VBG. The amplifier, the PNP array and the core
resistors are drawn in Magic. The follower, the rail, the string, the tree
and the shifters are not drawn yet.

The same core sets a trimmed current output. Four pins, IBIAS0 to IBIAS3,
sink 1.000 uA each once a 6-bit current code on ITRIM0 to ITRIM5 is set,
and the current stays within about 1 % of its trimmed value from -40 to
125 C (section 10). It is made from VBG and the core node A with gates
only, scaled by a mirror and divider of identical units, and sunk through
cascoded mirrors that hold from 0.5 V to VDD at the pin. The current
output is not drawn yet.

1.1 Block diagram
-----------------

::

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

1.2 Sources of the figures
--------------------------

Every figure names its source. *Extracted* figures come from ngspice with
the drawn cells (amp, pnp_array, rnet) as Magic extracts them and the other
cells, the string, the tree and the shifters among them, as schematics.
*Schematic* figures have every cell as a schematic. *Model* figures come
from the error model (``ankor/model.py``), whose parameters are block
simulations at the same corner. Unless a table says otherwise, a figure is
extracted and comes from the CI run of commit b81bf03 (``bash .ci/run`` in
a clean clone with an empty HOME, 2026-12-26), read from that run's
``build/signoff/ankor/spec/values.csv`` or, where no row holds it, from the
bench's log in the same run folder. signoff labels every figure of that
file "schematic", because the top level is a schematic, and each run's
``cells.spice`` shows amp, pnp_array and rnet as extracted by Magic.

Every figure is untrimmed, at code 0 with the code pins driven from VDDL,
unless it names a code or a trim. The current output runs in every run at
its code 0, each IBIAS pin feeding a bias tree's PMOS diode. Figures that
the current output did not move are quoted from the CI run of commit
1e0518e before it where a section says so.

2. Pins
=======

The subcircuit ``ankor`` in ``ip/ankor.sp`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - ground
     - substrate and PNP collectors
   * - VREF
     - output
     - 1.2 V reference, for MOS gates only (no DC load)
   * - VDDL
     - supply
     - logic supply of the code pins, 1.62 to 1.98 V, or 0 V while absent
   * - TRIM0 to TRIM5
     - inputs at VDDL levels
     - code bits 0 (least significant) to 5
   * - TRIM6
     - input at VDDL levels
     - code sign bit

The code is two's complement and selects tap T(code + 64). It runs from
-64 (TRIM6 high, the others low) to +63 (TRIM6 low, the others high).
Code 0, with every pin low, selects the untrimmed tap T64, and each step
up raises VREF by about 1.09 mV. With VDDL at 0 V every shifter output is
low whatever the pins, so code 0 is selected. Each pin drives only the
gates of an inverter on VDDL, so a pin held at up to 1.98 V while VDDL is
absent sets no bit (row ``pins_no_vddl``). The code pins have no pull
device and must be driven while VDDL is up. The current output's pins,
IBIAS0 to IBIAS3 and ITRIM0 to ITRIM5, are given in section 10.2.

3. Operating conditions
=======================

The reference is specified over the conditions below. The three corners
are those of every table in this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply VDD
     - 2.7 to 3.6 V, with start-up simulated after a 10 us ramp from 0 V
       and after ramps of 1 us, 10 us and 1 ms
   * - Logic supply VDDL
     - 1.62 to 1.98 V, or absent (0 V)
   * - Temperature
     - -40 to 125 C
   * - Load at VREF
     - 10 pF of MOS gate
   * - Load at IBIAS0 to IBIAS3
     - a bias tree's diode or any load that holds the pin from 0.5 V to
       VDD, or open
   * - Trim
     - one VREF code and one current code, found at 27 C
   * - Corner tt
     - tt devices, 3.3 V, VDDL 1.8 V, 27 C, typical resistors and
       capacitors
   * - Corner ss_cold
     - ss devices, 2.7 V, VDDL 1.62 V, -40 C, high resistors and
       capacitors
   * - Corner ff_hot
     - ff devices, 3.6 V, VDDL 1.98 V, 125 C, low resistors and
       capacitors

4. Electrical characteristics
=============================

4.1 Specification rows
----------------------

The table below gives the specification's rows at the three corners,
untrimmed, with nominal matching unless it names samples. Every figure is
extracted except the model row. The limits are the specification's, and
rows marked stretch gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Output voltage VREF (V)
     - 1.144 to 1.256
     - 1.1999
     - 1.1978
     - 1.1949
   * - VREF with VDDL at 0 V (V)
     - 1.144 to 1.256
     - 1.1999
     - 1.1978
     - 1.1949
   * - Shift from the tt value (mV)
     - at most 20
     -
     - -2.2
     - -5.0
   * - Box-method TC, -40 to 125 C (ppm/C)
     - at most 50
     - 21.75
     - 24.51
     - 22.04
   * - Mean and 3 sigma under mismatch, 30 samples (mV)
     - 1144 to 1256
     - 1181.6 to 1221.2
     - 1179.6 to 1219.1
     - 1175.1 to 1217.0
   * - Output sigma under mismatch, 30 samples (mV)
     - at most 12
     - 6.60
     -
     -
   * - Amplifier input offset sigma, 30 samples (mV)
     - at most 0.8
     - 0.562
     -
     -
   * - PSRR at DC (dB)
     - at least 45
     - 81.7
     - 80.1
     - 65.8
   * - PSRR at 100 kHz (dB), stretch
     - at least 30
     - 46.2
     - 36.7
     - 45.3
   * - Loop phase margin (deg)
     - at least 55
     - 81.6
     - 81.7
     - 81.6
   * - Start-up and settling to 1 % after a 10 us ramp (us)
     - at most 50
     - 19.0
     - 18.1
     - 22.6
   * - The same with 2.4 mV offset of each sign, -40 and 125 C, 2.7 and
       3.6 V, slowest of eight (us)
     - at most 50
     - 27.6
     - 30.8
     - 24.3
   * - VREF over its final value after a 1 us, 10 us and 1 ms ramp,
       largest of three (mV)
     - at most 60
     - 0.16
     - 0.55
     - 0.08
   * - Settling to 1 % after the ramp's end, slowest of three (us)
     - at most 50
     - 14.2
     - 11.6
     - 17.4
   * - VREF's largest distance from its settled value through 2.7 to
       3.6 V supply edges of 1 us, both directions (mV)
     - at most 10
     - 4.60
     - 5.59
     - 6.99
   * - The same with 10 us edges (mV)
     - at most 10
     - 1.59
     - 1.75
     - 1.91
   * - Supply current (uA)
     - at most 40
     - 26.56
     -
     -
   * - Output noise, 10 Hz to 100 kHz (uVrms), stretch
     - at most 200
     - 187.3
     - 170.4
     - 215.7 (missed)
   * - Model VREF less the transistors' (mV), model
     - -3 to 3
     - 0.025
     - 0.028
     - 0.123

The run ended ``SIGNOFF PASS`` on all four configurations (amp, ankor,
pnp_array and rnet). The noise stretch row misses at ff_hot, where the
amplifier dominates (section 9). top_tran also prints the supply current
at ss_cold (24.6 uA) and ff_hot (27.5 uA), which no row judges. The
current output takes 6.06 uA of the 26.56 uA at tt (section 10.7). The trim
rows are in section 6, and the current output's in section 10.

The same run applied each planted fault and saw the row it names fail.
With the start-up's wake device on NB, row ``startup`` reads 150 us at
every corner, the run's length, because VREF never settles inside the
untrimmed window. With one Q2 emitter strapped to the base ring, row
``model`` misses by 27.0 to 46.4 mV at the three corners, because the
transistors' VREF falls while the model keeps the design's 1 to 8.

4.2 Output source impedance
---------------------------

VREF is taken from the trim string through the switch tree, so it is a
resistive source meant for MOS gates. The table gives the pin's own
impedance, without the 10 pF gate load, from bench top_zout, which probes
VREF with an AC current after a power-up at each code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source impedance (kOhm)
     - tt
     - ss_cold
     - ff_hot
   * - Code 0, DC
     - 69.6
     - 70.8
     - 70.8
   * - Code 0, 100 kHz
     - 71.9
     - 72.8
     - 73.6
   * - Code -64, DC
     - 94.5
     - 98.6
     - 93.0
   * - Code +63, DC
     - 42.2
     - 40.4
     - 46.3

The impedance is the tap's own resistance in the string (about 46 kOhm at
code 0) plus the tree's, and falls toward the top code. At 100 kHz it is
2 to 3 kOhm higher, because the loop's output impedance at VBG rises with
frequency. A mean load current of at most 5.0 nA keeps the error under
0.5 mV at every code and corner (0.5 mV over 98.6 kOhm). A sampling load,
such as a comparator that samples VREF onto a capacitor, draws its charge
from the 10 pF gate load first, so a charge of at most 5 fC per sampling
event moves VREF by at most 0.5 mV. VREF then recovers to within 0.1 mV in
at most 1.8 us (98.6 kOhm times 11 pF, the load and about 1 pF of the
pin's own, times ln 5). Events closer together add up, and their mean
current must also meet the DC limit. A load that needs more must be
buffered.

4.3 Supply edges
----------------

Bench top_line powers the reference up, moves the supply to 2.7 V, steps
it to 3.6 V and back, each edge 1 us or 10 us long, and reads VREF's
largest distance from the value it settles to after each edge. Before the
repair in design failures, section 6.1, a 1 us edge moved VREF by 27 mV at
every corner. The follower's drain now sits under a native cascode whose
gate is referred to VBG, and the tree's switch gates swing to VH, so VDD
reaches neither. What is left at ff_hot, 7.0 mV for a 1 us edge, comes
with a move of 11.5 mV at VBG, whose path has not been traced further. The
current output added 1.5 to 2.1 mV of it at the three corners (5.4 mV at
ff_hot in the CI run of commit 1e0518e before it). A regulator that tracks
VREF with a gain of 1.5 passes at most 10.5 mV of it on.

5. Untrimmed error budget
=========================

The output error before trim has a mismatch part and a corner part. The
table sets the measured parts beside the budget that the trim range
covers.

.. list-table::
   :header-rows: 1
   :widths: 30 12 38 20

   * - Part
     - Budget (mV)
     - Figure (mV)
     - Source
   * - 3 sigma of mismatch at tt
     - 36
     - 19.8 from 30 samples (CI), 20.8 from 300 samples (``make
       mismatch``)
     - extracted
   * - 3 sigma of mismatch at tt, model
     - 36
     - 20.0 from 10,000 dice (``make model-sweep``)
     - model
   * - Corner shift, largest
     - 20
     - 5.0 (ff_hot)
     - extracted

The 300-sample record (``mismatch.rst``) is a run of commit 1e0518e, and
the model sweep (``model_sweep.rst``) a run of commit 474c8a6, which holds
the same cells and benches.

The error model decomposes the mismatch part. Each block (the amplifier
with its bias and follower, the PNP pair, the core resistors, the Rp pair
and the string) was simulated with fixed-seed mismatch at tt, and the
model propagates each block sigma to VREF through its own equations. The
table is from ``model_sweep.rst``, with 300 block samples.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Contributor
     - Block sigma
     - Sensitivity of VREF
     - Sigma of VREF (mV)
   * - Amplifier input offset
     - 0.552 mV
     - -11.45 mV/mV
     - 6.32
   * - Q1 against the Q2 units, delta-VBE
     - 0.070 mV
     - 10.90 mV/mV
     - 0.77
   * - R3
     - 0.193 %
     - -5.41 mV/%
     - 1.04
   * - R2
     - 0.060 %
     - 8.56 mV/%
     - 0.51
   * - R1
     - 0.058 %
     - -3.06 mV/%
     - 0.18
   * - Rp from A against Rp from B
     - 0.079 %
     - 0.20 mV/%
     - 0.02
   * - String tap ratio at code 0
     - 0.0072 %
     - 11.9 mV/%
     - 0.09
   * - All, in power
     -
     -
     - 6.47
   * - 10,000 dice solved in full
     -
     -
     - 6.66
   * - Transistors, 300 samples (``make mismatch``)
     -
     -
     - 6.92

The amplifier's offset dominates, because the loop multiplies it by about
11.5 on its way to VREF. The model's sigma lies 4 % below the transistors'
record, inside that record's 95 % interval of 6.41 to 7.53 mV. The block
run reads the offset sigma as 0.552 mV, against 0.589 mV in the whole
reference (``mismatch.rst``), and scaled to 0.589 mV the offset term alone
would be 6.75 mV. Drawing 10,000 dice through the full model gives the
distribution of the figure below, beside the 300 transistor samples. The
figure was drawn by ``python3 records/datasheet.py`` on commit 5509ad3
from those two records.

.. image:: mismatch_histogram.png

The model and its agreement with the transistors at each corner are in the
table below, from bench ``model`` in the CI run. The model's VREF is
compared with its bench's own run of the whole reference, made as top_tran
makes it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model VREF (V)
     - 1.199935
     - 1.197778
     - 1.195053
   * - Transistors' VREF, the bench's own run (V)
     - 1.199910
     - 1.197750
     - 1.194930
   * - Model less transistors (mV)
     - 0.025
     - 0.028
     - 0.123
   * - Model less transistors, worst of the 128 codes (mV)
     - 0.024 (code +48)
     - 0.019 (code +48)
     - 0.115 (code -64)
   * - Model box-method TC (ppm/C)
     - 21.22
     - 23.89
     - 22.04
   * - Transistors' TC, top_tc (ppm/C)
     - 21.75
     - 24.51
     - 22.04
   * - Model VBG (V)
     - 1.2999
     - 1.2980
     - 1.2941
   * - Core current in each leg (uA)
     - 2.51
     - 1.77
     - 3.66
   * - Amplifier's input difference at the loop's levels (uV)
     - -3.2
     - 2.4
     - -44.0
   * - Amplifier and follower gain to VBG (dB)
     - 97.4
     - 98.5
     - 84.5
   * - Model output sigma, 30 block samples (mV)
     - 6.79
     - 6.86
     - 6.98

The model holds the PNP's VBE(I, T) from a run at the same corner, because
the kit's resistor corner also moves the PNP's saturation current. Solved
at ff_hot with the PNP law of tt instead, it misses by 6.38 mV
(``model_sweep.rst``), more than the 3 mV that the row allows.

6. Trim
=======

6.1 Codes
---------

The table gives some of the codes with their pins, most significant first,
and VREF at tt. top_codes drives all 128 codes through the pins in turn,
from -64 up, holds each for 5 us and reads VREF over the last microsecond
of each hold.

.. list-table::
   :header-rows: 1
   :widths: 15 30 15 40

   * - Code
     - TRIM6 to TRIM0
     - Tap
     - VREF at tt (V)
   * - -64
     - 1000000
     - T0
     - 1.130391
   * - -63
     - 1000001
     - T1
     - 1.131492
   * - -32
     - 1100000
     - T32
     - 1.165169
   * - -1
     - 1111111
     - T63
     - 1.198833
   * - 0
     - 0000000
     - T64
     - 1.199929
   * - +1
     - 0000001
     - T65
     - 1.201005
   * - +2
     - 0000010
     - T66
     - 1.202095
   * - +32
     - 0100000
     - T96
     - 1.234687
   * - +63
     - 0111111
     - T127
     - 1.268375

The steps average 1.086 mV at tt, 1.092 mV at ss_cold and 1.074 mV at
ff_hot. The figure shows VREF and the step at every code and corner, drawn
by ``records/trim_plots.py`` from the CI run.

.. image:: trim_codes.png

6.2 Trim characteristics
------------------------

The table gives the trim rows at the three corners. The code reaches the
reference through its pins, driven to VDDL or VSS through 1 kOhm with 5 ns
edges. The range, steps and model rows read bench model_codes, which
sweeps every code in two halves at once, each a power-up and then 5 us a
code. The trimmed rows are taken as a tester would trim, at 27 C with each
corner's process, supply and resistor corner (section 6.3).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - VREF at code -64 (V)
     - at most 1.140
     - 1.1304
     - 1.1279
     - 1.1263
   * - VREF at code +63 (V)
     - at least 1.260
     - 1.2684
     - 1.2666
     - 1.2626
   * - Smallest and largest step between neighbouring codes (mV)
     - 0.3 to 1.2
     - 1.064 to 1.112
     - 1.063 to 1.119
     - 1.060 to 1.102
   * - Model less transistors, worst of 128 codes (mV), model
     - at most 0.5
     - 0.024
     - 0.027
     - 0.110
   * - Trimmed at 27 C, largest distance from 1.200 V over -40 to 125 C
       (mV)
     - at most 6
     - 2.18
     - 3.30
     - 2.52
   * - The same, worst of 30 samples (mV)
     - at most 6
     - 5.55
     -
     -
   * - VREF moved by the off switches' leakage, worst of four codes (mV)
     - at most 0.3
     - 0.027
     - 0.030
     - 0.134
   * - Shifter output with VDDL at 0 V and its input low (uV)
     - within 100 mV of VSS
     - 0.009
     - 0.062
     - 0.015
   * - Shifter output with VDDL at 0 V and its input at 1.98 V (uV)
     - within 100 mV of VSS
     - 0.36
     - 0.49
     - 0.53
   * - VREF with VDDL at 0 V and every code pin at 1.98 V, less its
       code-0 value (mV)
     - within 0.5
     - 0.000
     - 0.000
     - 0.000
   * - Highest shifter output while VDD ramps, VDDL at 0 V (mV)
     - within 100 mV of VSS
     - 1.8
     - 1.8
     - 1.6

Code -64 lies below 1.140 V and code +63 above 1.260 V at every corner, so
a die anywhere in the untrimmed window of 1.144 to 1.256 V can reach the
target. At the 16 crossings of the ranges (``crossings.rst``, schematic,
commit b81bf03) the steps lie between 1.016 and 1.187 mV, code -64 gives at
most 1.128 V and code +63 at least 1.262 V, and a 1 us supply edge moves
VREF by at most 4.8 mV. The widest step band is at ff, 3.6 V, 125 C with
high resistors and capacitors. The sweep reads each code 4 us after the
change, and whether that band is settling or the taps themselves has not
been checked. The tree's series resistance
from VREF to T64 is 23.4 kOhm at tt, 19.9 kOhm at ss_cold and 28.9 kOhm
at ff_hot with its gates at VH, 2.04, 2.05 and 2.02 V (tree_dc,
shifter_dc). The shifter in its default state draws 0.007 nA from VDD at
tt and 0.13 nA at ff_hot (shifter_dc).

The code may change while the reference runs. Bench top_code_step drives
the pins through 1 kOhm with 5 ns edges from one code to the next, holds
each for 20 us, and reads how far VREF goes beyond the band between the
two codes' settled values and how long it takes to come within 0.5 mV of
the new one. The table gives the pairs that it tries, each as excursion
(mV) and settling (us). A change between -1 and 0 flips every bit.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - 0 to -1
     - 2.85, 1.82
     - 2.25, 1.58
     - 4.28, 2.17
   * - -1 to 0
     - 2.21, 1.88
     - 2.34, 1.71
     - 3.70, 2.19
   * - 0 to +63
     - 0.49, 1.89
     - 0.48, 1.85
     - 0.45, 2.05
   * - +63 to -64
     - 1.15, 5.21
     - 1.11, 5.62
     - 1.13, 4.98
   * - -64 to +63
     - 0.94, 4.62
     - 0.90, 4.42
     - 0.87, 5.08
   * - +63 to 0
     - 0.66, 3.47
     - 0.89, 3.63
     - 0.58, 3.49
   * - 0 to -64
     - 0.41, 4.69
     - 0.30, 5.03
     - 0.48, 4.49
   * - -64 to 0
     - 0.15, 3.37
     - 0.12, 3.54
     - 0.19, 3.35
   * - 0 to +31
     - 1.25, 2.33
     - 0.27, 2.41
     - 2.14, 2.32
   * - +31 to +32
     - 2.16, 1.53
     - 1.31, 1.28
     - 3.24, 1.85
   * - +32 to +31
     - 1.87, 1.60
     - 1.15, 1.32
     - 2.91, 1.92

The excursion is the switch gates' charge, coupled into the taps as the
tree's levels change over a few nanoseconds, and it is at most 4.3 mV. With
the shifters' outputs on VDD it was 16.3 mV at tt and 18.9 mV at ff_hot
(top_code_step on commit cff5d38). VREF then settles through the tap's
resistance and the 10 pF load, within 0.5 mV in at most 5.6 us, so a load
must not rely on VREF for about 6 us after the code changes.

Two planted faults cover the tree. With the switch of code +20 wired to
its neighbour's tap, row ``trim_step`` fails at every corner (steps from
-0.007 to 2.19 mV) and row ``model_trim`` fails at every corner (1.10 to
1.17 mV), because the model takes its tap ratios from the string's counts.

6.3 Trim target and search
--------------------------

Every die is trimmed to one target, 1.202034 V at 27 C
(``ankor/trim_target.json``). The target is 1.200 V plus the offset at
27 C of the model's nominal tt curve from the midpoint of its extremes
(Ankor architecture, section 9.5), so that a die with the nominal bow is
centred on 1.200 V over temperature. That curve runs from 1.195780 to
1.200002 V and gives 1.199925 V at 27 C. The file was written at commit
5665de3 with local changes. Solving the model with the parameters of the
CI run's bench ``model`` at tt gives 1.202020 V, 14 uV lower, which is far
below a step.

The trim bench runs the search through the pins at 27 C. It reads the
untrimmed VREF at code 0, guesses the code from a nominal step of
1.09 mV, reads the nine codes around the guess in one power-up, each held
10 us, and keeps the code nearest the target. A nearest code on the
window's edge moves the window. The current code's search (section 10.4)
reads its own window in the same power-ups. The trimmed reference is then powered up at -40, -10, 27, 45, 70,
100 and 125 C, and row ``trimmed`` is the largest distance of those seven
points from 1.200 V. The 27 C point must agree with the window's reading
of the same code within 0.2 mV, or the bench stops.

The table gives the search in the CI run, nominal at each corner and over
the 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 17 10 17 24 16

   * - Run
     - Untrimmed at 27 C (V)
     - Code
     - Trimmed at 27 C (V)
     - Trimmed, -40 to 125 C (V)
     - Distance (mV)
   * - tt
     - 1.199944
     - +2
     - 1.202106
     - 1.197896 to 1.202184
     - 2.18 at 45 C
   * - ss_cold
     - 1.201525
     - 0
     - 1.201493
     - 1.196704 to 1.201544
     - 3.30 at 125 C
   * - ff_hot
     - 1.198449
     - +3
     - 1.201683
     - 1.197476 to 1.201839
     - 2.52 at -40 C
   * - 30 samples at tt
     - 1.188830 to 1.211775
     - -9 to +12
     - 1.201524 to 1.202556
     - 1.194455 to 1.203364
     - 2.31 to 5.55

The first guess was kept on all 30 samples. The trimmed error over the
samples has a mean of 3.14 mV and a sigma of 0.87 mV. The window now holds
each code 10 us, for the current search beside it. Sample 17 is the worst
with code +12, as it was before the current output was added, whose
devices come after the others in the netlist.

6.4 Trimmed error
-----------------

The trimmed error has four terms. The table gives each with its figure and
the run it comes from.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Term
     - Figure
     - Source
   * - Nominal bow over temperature
     - the nominal trimmed curve spans 4.29 mV at tt, 4.84 mV at ss_cold
       and 4.36 mV at ff_hot, so at best it lies within 2.14, 2.42 and
       2.18 mV of 1.200 V
     - bench trim, CI
   * - Half a step
     - at most 0.56 mV at tt, and the 30 samples' trimmed VREF at 27 C
       lies -0.51 to +0.52 mV from the target
     - model_codes and bench trim, CI
   * - Head drift of the fine units
     - the fine units' heads have no temperature coefficient, so the taps
       drift against the long units over -40 to 125 C, by 0.59 mV at
       code -64 and by at most 0.12 mV at codes -11 to +13, which hold
       the codes used (-9 to +12)
     - the model solved with the tt parameters of the CI run of commit
       a7d1caa
   * - The die's own residue
     - the 30 samples' trimmed curves span 4.05 to 7.55 mV against
       4.29 mV nominal, and their midpoints lie -1.89 to +0.50 mV from
       1.200 V
     - bench trim, CI

At tt the nominal bow (2.14 mV) and the chosen code's residue (+0.09 mV at
27 C) make the 2.18 mV of the row. The worst sample (17) kept code +12 and
its curve peaks near 27 C at 1.201768 V and falls to 5.55 mV below
1.200 V at 125 C, a span of 7.3 mV. One
code set at one temperature cannot correct such a die's own bow. The figure
shows the nominal curves and the 30 samples, drawn by
``records/trim_plots.py`` from the CI run.

.. image:: trimmed_samples.png

Thirty samples at tt say little about the tails or the other corners, so
the error model takes 10,000 dice through the same search at each corner
(``make model-sweep``, ``model_sweep.rst``, run of commit 474c8a6 in 110
minutes). Its block mismatch comes from 300 samples at that corner, each
read at -40, 27 and 125 C, so every die carries its own drift with
temperature. The table gives the trimmed error of the model's dice beside
the transistors' figures from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Trimmed error (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Model, mean of 10,000 dice
     - 2.99
     - 3.21
     - 2.87
   * - Model, sigma
     - 0.74
     - 0.91
     - 0.61
   * - Model, mean + 3 sigma
     - 5.22
     - 5.94
     - 4.71
   * - Model, worst of 10,000
     - 7.48
     - 7.81
     - 6.95
   * - Model, dice over 6 mV
     - 0.51 %
     - 1.26 %
     - 0.16 %
   * - Model, nominal die
     - 2.16
     - 3.18
     - 2.53
   * - Transistors, nominal (bench trim)
     - 2.18
     - 3.30
     - 2.52
   * - Transistors, 30 samples, mean and sigma
     - 3.15, 0.86
     -
     -

For the same kind of die the model and the transistors agree closely. On
the nominal die the model reads 0.02 mV less than the transistors at tt,
0.12 mV less at ss_cold and 0.01 mV more at ff_hot, with the same code
at every corner. At tt the model's dice have a mean 0.16 mV and a sigma
0.12 mV below the 30 transistor samples, whose sigma lies between 0.69
and 1.16 mV (95 %). The distribution has a long upper tail, so mean plus
3 sigma understates it. About 1 % of the model's dice at ss_cold, and
0.5 % at tt, end more than 6 mV from 1.200 V. The largest terms of a
die's own drift are the delta-VBE of Q1 against Q2, the amplifier's offset
and R3, whose changes from 27 C to 125 C have sigmas of 1.30, 0.45 and
0.34 mV at tt, and one code set at 27 C cannot remove them. The fraction
over 6 mV was counted from the dice that the same record saved
(``build/model_sweep/CORNER/trimmed_error_mv.npy``).

7. Temperature behaviour
========================

VREF follows a shallow bow over temperature, with its top at 35 to 40 C.
Over -40 to 125 C top_tc spans 4.30 mV at tt (1.195704 to 1.200006 V),
4.85 mV at ss_cold and 4.35 mV at ff_hot (CI run). The figure shows the
transistors' top_tc sweep at each corner and the model's curve from the
same corner's block runs, from the runs of ``python3 records/datasheet.py``
on commit 5509ad3.

.. image:: vref_temperature.png

8. Start-up and stability
=========================

After a 10 us supply ramp VREF settles within 1 % in 19.0 us at tt,
18.1 us at ss_cold and 22.6 us at ff_hot, and overshoots its final value by
at most 0.016 %. Once the loop runs, the start-up's node S sits at 14 mV
and its feed resistor carries 0.82 uA at tt, which the supply current
includes.

.. image:: startup.png

The figure above is from the top_tran runs of ``python3 records/datasheet.py``
on commit 5509ad3.
Supply ramps from 1 us to 1 ms leave VREF clean at every corner. The table
gives the overshoot over the final value and the settling to 1 % after
the ramp's end (top_ramp). A settling time of 0 means that VREF was
already within 1 % when the ramp ended.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Ramp
     - Overshoot, tt (mV)
     - ss_cold
     - ff_hot
     - Settling, tt (us)
     - ss_cold
     - ff_hot
   * - 1 us
     - 0.14
     - 0.15
     - 0.08
     - 14.2
     - 11.4
     - 17.2
   * - 10 us
     - 0.13
     - 0.18
     - 0.08
     - 8.7
     - 7.9
     - 12.4
   * - 1 ms
     - 0.16
     - 0.37
     - 0.08
     - 0
     - 0
     - 0

The figure shows the ramps, drawn by ``records/trim_plots.py`` from the CI
run.

.. image:: ramp.png

The start-up is slower than the 25 us that the design aimed at with a
3-sigma amplifier offset. With 2.4 mV of either sign at -40 and 125 C and
at 2.7 and 3.6 V, the slowest of the eight cases settles in 27.6 us at tt,
30.8 us at ss_cold and 24.3 us at ff_hot (``startup_offset``). The slowest
case is ss at 125 C and 2.7 V with -2.4 mV. The lift now stops at the release
threshold and the weaker wake brings NB up later, which is the price of
the clean ramps above (design failures, section 1.6). The row allows
50 us.

The figure shows that slowest case as it was on commit 2bad7eb, before
the cascode and the switch gate rail, from ``make plots``
(``records/startup_plot.py ss_cold``). START follows the
ramp, the lift carries VBG to about 0.68 V, and START falls at the ramp's
end. The amplifier's diode node stays near VDD until about 15 us, when the
amplifier's bias comes up; START pulses once more at 16 us as the loop
takes VBG up, and VREF enters its 1 % band at 31.3 us.

.. image:: startup_slowest.png

The loop is compensated by 3.3 pF of MIM capacitance at the amplifier's
output. The loop gain is taken at the follower gate by Tian's method, and
the table gives it from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Loop gain at 1 Hz (dB)
     - 78.3
     - 80.3
     - 62.4
   * - Unity-gain frequency (kHz)
     - 77.9
     - 81.5
     - 62.5
   * - Phase margin (deg)
     - 81.5
     - 81.6
     - 81.4
   * - Fold margin of the amplifier's sinks (mV)
     - 186
     - 194
     - 169

At the fastest crossing of the ranges (ss, 2.7 V, -40 C, low resistors
and capacitors) the unity-gain frequency reaches 130.3 kHz with 80.0
degrees of margin. The least margin of the 15 crossings is 79.7 degrees
(ff, 3.6 V, 125 C, low resistors and capacitors, the bias resistor's
coefficient restored), and the least fold margin 134.5 mV (ff, 3.6 V,
-40 C, high resistors and capacitors; schematic, ``crossings.rst``,
commit f6d873c). The
figure is from the top_loop runs of ``python3 records/datasheet.py`` on
commit 5509ad3.

.. image:: loop_gain.png

9. Supply rejection and noise
=============================

PSRR is the ratio of a supply ripple to the ripple at VREF, through 1 Ohm
of supply resistance. It is 81.7 dB at DC and 45.9 dB at 100 kHz at tt,
where it was 31.0 dB before the follower's drain was cascoded and the
switch gates were moved to VH. The figure is from the top_psrr runs of
``python3 records/datasheet.py`` on commit 5509ad3. It is lowest near
100 kHz, at ss_cold (36.6 dB).

.. image:: psrr.png

Output noise is integrated from 10 Hz to 100 kHz. The table gives the
transistors' .noise by block and the model's noise by contributor, both at
tt. The model refers each source to the amplifier's input and passes it
through the loop's own transfer, taken from the amplifier's AC run. The
tree's switches carry no current, and their channel noise in .noise is not
4kT times their on-resistance (design failures, section 5.3). top_noise
therefore leaves the switches out and counts the tree as a resistor of its
on-resistance at the operating point, 23.2 kOhm at tt. The kit's
res_xhigh_po has a behavioural body that is silent in .noise, so top_noise
places a noiseless -R and a noisy +R across each of the 36 such bodies in
the bias and the start-up, with R the body's V/I at the operating point.
The pairs carry no net current and add 4kT/R each (row ``noise_pair``
checks one against 4kT/R within 0.001 %). They add 3.0 uVrms of their own
at tt, which moves the total from 187.31 to 187.34 uVrms.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Transistors, by block
     - uVrms
     - Model, by contributor (uVrms)
   * - Amplifier (amp)
     - 136.0
     - Amplifier with its bias and follower: 139.5
   * - Bias, with its counted resistors, and follower
     - 11.8 and 1.4
     - (in the amplifier's figure)
   * - Rail
     - 0.6
     - (not modelled)
   * - PNP array
     - 114.4
     - Q1 94.9, the Q2 units 67.4, together 116.4
   * - Core resistors (rnet)
     - 57.3
     - R1 8.7, R2 24.2, R3 52.4, Rp 6.0, together 58.7
   * - String
     - 8.5
     - 8.7
   * - Tree, as 23.2 kOhm
     - 6.2
     - (not modelled)
   * - Shifters, start-up and testbench
     - under 0.05 each
     -
   * - Total
     - 187.3
     - 191.1

At ff_hot the total is 215.6 uVrms, of which the amplifier gives 175.1,
the tree 7.9 (28.7 kOhm) and the counted res_xhigh_po bodies 5.8. The
figure shows the densities at tt from the top_noise run of
``python3 records/datasheet.py`` on commit 5509ad3, the model's dashed.

.. image:: noise_density.png

10. Current output
==================

10.1 Operation
--------------

Four pins, IBIAS0 to IBIAS3, sink 1.000 uA each once trimmed, for the
bias trees of the chip's regulators. The current is made from the core's
own voltages in the V-to-I cell (``ip/vtoi.sp``)::

    I = VBG / R_F + (VBG - VA) / R_X

The first term falls with the res_high_po body's coefficient, and the
second rises, because VBG - VA is the core leg's current times its upper
resistor. R_F is 13 and R_X 27 units of res_high_po_0p35 of l = 120.6 um,
so the second term is 18.1 % of I at tt and 27 C, where the sum is
flattest from -40 to 125 C. Both terms scale as 1/R, so the resistor
corner moves I but not its law. An amplifier with a native input pair
holds node X at VBG by driving the gate line PI of nine PMOS units, and a
PMOS-input amplifier whose input is a gate on A holds node Y, R_X's lower
end, at VA and sinks R_X's current. Neither takes current from the core
or loads VG. The block has no start-up of its own and comes up with VBG.

The trim (``ip/itrim.sp``) scales the sum. Every PMOS on PI is the same
w = 1 um, l = 16 um unit, so each carries u = I/9, and each group sits
under a cascode on PC, which holds every unit's drain at one voltage.
Fifteen units feed SUM always. Coarse groups of 1, 2 and 4 units are
steered into SUM or to VSS by ITRIM3 to ITRIM5, and one unit feeds an
NMOS divider of eight units, whose groups of 1, 2 and 4 take u/8 each out
of SUM while ITRIM0 to ITRIM2 are low. SUM then carries (113 + n) u/8 for
the binary word n = code + 32. The sinks (``ip/isink.sp``) mirror SUM
from a reference of two units to one unit on each pin, so::

    IBIAS = I (145 + code) / 144

Each sink unit is a stack of three nfet_g5v0d10v5 devices of w = 24 um,
l = 20 um (1440 um2) under a w = 4 um, l = 2 um cascode, whose gate NC
comes from a wide-swing bias leg on one PB unit with 11 pF of MIM
capacitance.

10.2 Pins and code
------------------

The current output adds the pins below to those of section 2.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Pin
     - Type
     - Function
   * - IBIAS0 to IBIAS3
     - outputs, current sinks to VSS
     - 1.000 uA each once trimmed, for any pin voltage from 0.5 V to VDD
   * - ITRIM0 to ITRIM4
     - inputs at VDDL levels
     - current code bits 0 (least significant) to 4
   * - ITRIM5
     - input at VDDL levels
     - current code sign bit

The current code is two's complement, from -32 to +31, and independent of
the VREF code. Code 0, with every pin low, is the untrimmed current, and a
positive code raises it by I/144 a step, 0.57 to 0.89 % of the current.
The ITRIM pins go through the same level shifter cell as the TRIM pins, so
with VDDL absent the code is 0 whatever the pins. An output pin that is
not used may be left open. The supply current of the outputs comes from
the clients' own supplies through the pins, not from VDD.

10.3 Characteristics
--------------------

The table gives the current output's rows from the CI run, with every
pin loaded by a PMOS diode (pfet_g5v0d10v5, w = 4 um, l = 4 um) to a
client supply of its own, except where a row drives the pin.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - IBIAS0 at code -32 (uA)
     - at most 0.95
     - 0.791
     - 0.713
     - 0.887
   * - IBIAS0 at code 0, untrimmed (uA)
     -
     - 1.016
     - 0.915
     - 1.138
   * - IBIAS0 at code +31 (uA)
     - at least 1.05
     - 1.233
     - 1.110
     - 1.382
   * - Smallest and largest step (%)
     - 0.2 to 1.0
     - 0.574 to 0.886
     - 0.572 to 0.885
     - 0.576 to 0.887
   * - Model against transistors, worst of 64 codes (%), model
     - at most 1
     - 0.066
     - 0.035
     - 0.114
   * - Trimmed at 27 C, largest distance of any output from 1.000 uA
       over -40 to 125 C (%)
     - at most 3
     - 0.86
     - 0.69
     - 0.74
   * - The same, worst of 30 samples (%)
     - at most 3
     - 1.36
     -
     -
   * - IBIAS0's change over its pin voltage from 0.5 V to VDD (%)
     - at most 0.5
     - 0.125
     - 0.036
     - 0.335
   * - IBIAS0's change over VDD from 2.7 to 3.6 V (%)
     - at most 0.5
     - 0.010
     - 0.007
     - 0.054
   * - VREF's largest change while IBIAS0 steps from 0.5 V to VDD in
       100 ns and back, or once it is open (mV)
     - at most 0.5
     - 0.021
     - 0.019
     - 0.018
   * - IBIAS1's largest change in the same cases (%)
     - at most 0.5
     - 0.126
     - 0.080
     - 0.163
   * - IBIAS0 with VDDL at 0 V and every ITRIM pin at 1.98 V, against
       code 0 (%)
     - within 0.25
     - 0.000
     - 0.000
     - 0.000
   * - IBIAS0 settled to 1 % after the 10 us supply ramp (us)
     - at most 50
     - 25.3
     - 28.3
     - 26.3
   * - IBIAS0's peak over its final value after the ramp (%)
     - at most 10
     - 2.2
     - 5.8
     - 1.8

The supply row holds with the supply settled: bench top_icomp reads IBIAS0
over the last 2 us of each level of a staircase from 2.7 to 3.6 V, at least
18 us after the level's 1 us edge. While VDD moves inside its range the
outputs are not held. They dip on a rising edge and rise on a falling one,
by far more than these limits, for several microseconds, and no row judges
them; the ramp rows judge the power-up alone. VREF through the same edges
is in section 4.3.

The rows come from the benches model_iout (the code sweep and the model),
trim (the trimmed current), top_icomp, top_iiso, top_pins and top_tran.
With R_X wired from 13 of its 27 units (a planted fault), row
``model_iout`` misses by 13.9 to 19.3 % at the three corners, because the
transistors' current rises by nearly a fifth while the model counts all 27
units.

10.4 Temperature law and trim
-----------------------------

The current trim search runs in bench trim beside the VREF search, in the
same power-ups. At 27 C the untrimmed IBIAS0 gives a first guess of the
code, a window of nine codes around it is read through the ITRIM pins, and
the code nearest the target is kept. The target is 1.005195 uA, that is
1.000 uA times the model's nominal tt curve at 27 C over the midpoint of
its extremes (``ankor/itrim_target.json``, ``make itrim-target``). That
curve runs from 1.005511 to 1.016548 uA at code 0, a span of 1.09 %, with
its peak near 40 C. The trimmed reference is then powered up at -40, -10,
27, 45, 70, 100 and 125 C, and every output is read.

At tt the search keeps code -2, and IBIAS0 reads 1.0019 uA at 27 C, 1.0021
uA at its peak and 0.9914 uA at 125 C, so the row's 0.86 % comes from the
law's bow and the step's residue. Over the 30 samples the worst output of
the worst sample ends 1.36 % from 1.000 uA. The untrimmed IBIAS0 has a
sigma of 1.09 % at 27 C over the samples, and the codes kept run from -5
to +1. The other three outputs stand 0.22 % sigma from IBIAS0 at 27 C
(90 readings), which the trimmed figure carries, since only IBIAS0 is
trimmed.
The figure shows every output of the 30 samples and IBIAS0 at the three
corners.

.. image:: iout_trimmed.png

The next figure gives IBIAS0 against the code at the three corners, with
the step from the code below. Where the coarse bits change, every eighth
code, the step falls short of the count law by up to 0.039 % of the
current at ff_hot (0.017 % at tt), so the divider's eight fine units carry
slightly more than one coarse unit there. Elsewhere the steps follow the
counts within 0.005 %.

.. image:: iout_codes.png

10.5 Compliance
---------------

Each output holds its current from 0.5 V to VDD at its pin. The wide-swing
bias holds the bottom of each stack near its own saturation edge, so at
0.5 V the cascode still has room at 125 C. The
figure shows IBIAS0 at the levels of bench top_icomp, whose pin steps from
0.5 V to VDD, against its value at 0.5 V.

.. image:: iout_compliance.png

At the 16 crossings of the ranges (``crossings.rst``, commit b81bf03),
among them ss at 3.6 V and -40 C and ff at 2.7 V and 125 C, IBIAS0 lies
between 0.852 and 1.220 uA at code 0, moves by at most 0.371 % over its pin
voltage and the supply (ff, 3.6 V, 125 C, high resistors), and settles
within 1 % in at most 38.8 us after the ramp. No crossing misses.

10.6 Isolation and an opened pin
--------------------------------

An edge of 0.5 V to VDD in 100 ns on one pin reaches the others only
through its cascode's gate-drain capacitance, into the 11 pF on NC, and
moves IBIAS1 by 0.16 % at most. VREF moves by at most 21 uV. A pin left
open has no effect on the others once settled (0.002 %). A pin that is
opened while the outputs run draws its stack's channel charge from SUM,
and the other outputs dip by 8.6 % at tt, 9.1 % at ss_cold and 7.8 % at
ff_hot before they recover. Bench top_iiso prints the dip, and no row
judges it (design failures, section 7.6).

10.7 Supply current and area
----------------------------

The current output adds 6.06 uA to the supply current at tt (26.56 uA
against 20.50 uA before it in the CI run of commit 1e0518e). By the
design's counts and bias that is 3.6 uA in the 32 PMOS units on PI, 1.5 uA
in the tails of the V-to-I's two amplifiers (IB and IB/2) and 1.0 uA in the
sinks' cascode bias. The four output currents come from the clients'
supplies.

The area is estimated from the schematic, since the current output is not
drawn yet. The table sums each part's devices.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Devices
     - Area (um2)
   * - Sink stacks, cascodes and bias leg
     - 18 of 480 um2, 6 of 8 um2, 3 in the bias leg
     - 8,770
   * - NC capacitance, over the stacks
     - 6 MIM of 30 x 30 um
     - 5,400
   * - R_F, R_X and compensation resistors
     - 44 res_high_po_0p35 of l = 120.6 um
     - 1,860 of poly
   * - V-to-I amplifiers and compensation
     - 14 MOS devices, 2 MIM
     - 2,370
   * - Trim units, cascodes and switches
     - 47 units of 16 um2, 18 other devices
     - 830

With wells, guard rings and routing the drawn block is expected at about
15,000 to 20,000 um2.

11. Drawn core
==============

The amplifier, the PNP array and the core resistors are drawn with the
PDK's own devices placed by Magic's generators and joined by straight metal
(``make layout``). Each has a configuration of its own in which DRC, LVS and
one row are judged on the extracted cell at the three corners. The table
gives the CI run.

.. list-table::
   :header-rows: 1
   :widths: 12 36 14 10 10 10 8

   * - Cell
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Area (um2)
   * - amp
     - DC gain into the follower gate (dB)
     - at least 70
     - 101.9
     - 104.0
     - 86.1
     - 28872
   * - pnp_array
     - Delta-VBE over VT ln 8 at equal currents
     - 1.006 to 1.018
     - 1.0115
     - 1.0117
     - 1.0123
     - 1053.7
   * - rnet
     - R1 over R3
     - 10.224 to 10.244
     - 10.2342
     - 10.2345
     - 10.2337
     - 19155

Every drawn cell has zero DRC errors and an LVS match in the same CI run.
With one of R1's trim halves drawn at 0.65 um (a planted fault), row
``ratio`` of rnet fails at every corner (10.136 to 10.137).

The amplifier's input pair is a common-centroid ABBA/BAAB quad in one
n-well tied to its tail, with end dummies, and its sinks and mirror stacks
are interleaved with end dummies. The PNP array is 5 by 5, with Q1 at the
centre, the eight Q2 units around it and a ring of 16 dummies whose
emitters are strapped to their bases. EA joins at Q1's emitter, so no bus
lies in series with Q1. The main resistor row holds every l = 46 um unit
of R1, R2 and R3 in one guard ring, with R1 and R2 interleaved, R3's two
units at the centre and two dummies at each end. Each trim of R1 and R2 is
split into two l = 9.85 um halves at the row's two ends, beside dummies of
their length. The Rp pair (res_high_po_0p35, 20 units of l = 202 um each)
lies in a row of its own under the main row, interleaved ABBA with two
dummies at each end. Pictures are in ``amp_layout.png``,
``pnp_array_layout.png`` and ``rnet_layout.png`` (``make plots``).

12. Records
===========

The runs that are too long for CI are kept as records, each naming its run.
The scripts that make them are in ``records/``. The slowest start-up was
drawn before the cascode and the switch gate rail, and has not been drawn
again.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Record
     - Target
     - Result
   * - Crossings of the ranges (``crossings.rst``)
     - ``make crossings``
     - commit b81bf03, schematic, 16 crossings with no miss, 19 minutes;
       fold margin at least 134.5 mV, start-up overshoot at most 0.36 %,
       settling at most 30.1 us, steps 1.016 to 1.187 mV, 1 us line step
       at most 4.8 mV, IBIAS0 settled within 38.8 us and within 0.371 %
       over its pin voltage and the supply
   * - 300 mismatch samples at tt (``mismatch.rst``)
     - ``make mismatch``
     - commit 1e0518e, VREF sigma 6.923 mV (95 %: 6.410 to 7.526), offset
       sigma 0.589 mV (95 %: 0.545 to 0.640), 5.6 minutes on eight cores
   * - Model sweep over corners (``model_sweep.rst``)
     - ``make model-sweep``
     - commit 474c8a6, 110 minutes, 10,000 dice at each corner from 300
       block samples there, each trimmed as bench trim trims: trimmed
       error mean + 3 sigma 5.22, 5.94 and 4.71 mV; untrimmed VREF sigma
       6.657 mV at tt (95 %: 6.566 to 6.750); with the PNP law of tt,
       ff_hot misses by 6.38 mV
   * - Trim target (``ankor/trim_target.json``)
     - ``make trim-target``
     - 1.202034 V, written at commit 5665de3 with local changes
   * - Current trim target (``ankor/itrim_target.json``)
     - ``make itrim-target``
     - 1.005195 uA, written at commit d9eec3c
   * - Datasheet curves of sections 5, 7, 8 and 9
     - ``make datasheet``
     - commit 5509ad3, extracted, 26 minutes, sections 7 to 9 (top_tc,
       top_psrr, top_loop, top_tran, top_noise and bench model at each
       corner); the histogram of section 5 from the two records above
   * - Trim, ramp and current output curves (``trim_codes.png``,
       ``trimmed_samples.png``, ``ramp.png``, ``iout_codes.png``,
       ``iout_trimmed.png``, ``iout_compliance.png``)
     - ``make trim-plots``
     - ``records/trim_plots.py`` on the folder of the CI run of commit
       b81bf03
   * - Slowest start-up with offset (``startup_slowest.png``)
     - ``make plots``
     - commit 2bad7eb, extracted, ss at 125 C and 2.7 V with -2.4 mV
       settles in 31.3 us
