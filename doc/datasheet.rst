==============================================
Ankor 1.2 V bandgap voltage reference, SKY130
==============================================

1. Description
==============

Ankor is an untrimmed 1.2 V bandgap voltage reference IP for
power-management chips on the sky130A PDK. It runs from a 2.7 to 3.6 V
supply over -40 to 125 C, drives a 10 pF MOS gate load at VREF and draws
20.7 uA at tt. Before trim its output lies within 36 mV of 3-sigma
mismatch spread plus 20 mV of corner shift, which one chip-level trim code
covers.

The core is an emitter-side Kuijk loop around a 1:8 pair of substrate PNPs
(pnp_05v5) with res_high_po ratio resistors. A PMOS-input folded cascode
amplifier with large input and load devices holds the loop's offset low,
and a native NMOS source follower drives the core. A res_high_po divider
scales the bandgap voltage VBG (1.233 V at tt) to VREF. A constant-Vgs/R
bias on res_xhigh_po feeds the amplifier, and a resistor-fed start-up wakes
the bias and the core and then turns itself off. The amplifier, the PNP
array and the ratio resistors are drawn in Magic, and every figure of the
whole reference below is simulated on their extracted netlists unless it
says otherwise.

1.1 Block diagram
-----------------

::

    VDD ──┬──────────────┬─────────────────────────┬───────────────┐
          │              │                         │               │
       ┌──┴───┐  PB PC   ┌┴────────────┐   OUT=VG  ┌┴─────────┐     │
       │ bias ├──NB NC──►│ amp [drawn] ├──────────►│ follower │     │
       └──┬───┘          │ folded      │           └────┬─────┘     │
          │   ┌─────────►│ cascode     │                │ VBG ──────┼──► divider ─► VREF
       ┌──┴───┴──┐ INP=A │ PMOS input  │ INN=B   ┌──────┴────────┐  │
       │ startup ├─START►│             │◄──┐     │ rnet [drawn]  │  │
       └─────────┘   │   └─────────────┘   │     │ R1: VBG to A  │  │
                     │                     │     │ R2: VBG to B  │  │
                     A ◄───────────────────┼─────┤ R3: B to EB   │  │
                     │                     B ◄───┤               │  │
                  ┌──┴───────────────┐           └──────┬────────┘  │
                  │ pnp_array [drawn]│◄─────────────────┘ EB        │
                  │ Q1 centre, Q2 x8 │                              │
                  └──────┬───────────┘                              │
    VSS ─────────────────┴──────────────────────────────────────────┘

1.2 Sources of the figures
--------------------------

Every figure names its source. *Extracted* figures come from ngspice with
the drawn cells (amp, pnp_array, rnet) as Magic extracts them and the other
cells as schematics. *Schematic* figures have every cell as a schematic.
*Model* figures come from the error model (``ankor/model.py``), whose
parameters are block simulations at the same corner. Unless a table says
otherwise, a figure is from the CI run of commit 9949ead (``bash .ci/run``
in a clean clone with an empty HOME, 2026-12-25), read from that run's
``build/signoff/ankor/spec/values.csv``.

2. Pins
=======

The subcircuit ``ankor`` in ``ip/ankor.sp`` has three pins.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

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

3. Operating conditions
=======================

The reference is specified over the conditions below. The three corners
are those of every table in this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply
     - 2.7 to 3.6 V; start-up is simulated after a 10 us ramp from 0 V
   * - Temperature
     - -40 to 125 C
   * - Load at VREF
     - 10 pF of MOS gate
   * - Corner tt
     - tt devices, 3.3 V, 27 C, typical resistors and capacitors
   * - Corner ss_cold
     - ss devices, 2.7 V, -40 C, high resistors and capacitors
   * - Corner ff_hot
     - ff devices, 3.6 V, 125 C, low resistors and capacitors

4. Electrical characteristics
=============================

The table below gives the specification's rows at the three corners,
before any trim, with nominal matching unless it names samples. The limits
are the specification's. Rows marked stretch gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Output voltage VREF (V)
     - 1.144 to 1.256
     - 1.2000
     - 1.1969
     - 1.1958
     - extracted
   * - Shift from the tt value (mV)
     - at most 20
     -
     - -3.1
     - -4.2
     - extracted
   * - Box-method TC, -40 to 125 C (ppm/C)
     - at most 50
     - 21.34
     - 21.98
     - 22.09
     - extracted
   * - Mean and 3 sigma under mismatch, 30 samples (mV)
     - 1144 to 1256
     - 1183.8 to 1223.0
     - 1180.3 to 1220.1
     - 1179.5 to 1219.7
     - extracted
   * - Output sigma under mismatch, 30 samples (mV)
     - at most 12
     - 6.53
     -
     -
     - extracted
   * - Amplifier input offset sigma, 30 samples (mV)
     - at most 0.8
     - 0.578
     -
     -
     - extracted
   * - PSRR at DC (dB)
     - at least 45
     - 81.8
     - 80.3
     - 65.9
     - extracted
   * - PSRR at 100 kHz (dB), stretch
     - at least 30
     - 36.1
     - 36.9
     - 34.4
     - extracted
   * - Loop phase margin (deg)
     - at least 55
     - 82.1
     - 81.9
     - 81.8
     - extracted
   * - Start-up and settling to 1 % after a 10 us ramp (us)
     - at most 50
     - 15.0
     - 10.8
     - 18.0
     - extracted
   * - The same with 2.4 mV offset of each sign, -40 and 125 C, 2.7 and
       3.6 V, slowest of eight (us)
     - at most 50
     - 22.6
     - 25.8
     - 19.5
     - extracted
   * - Supply current (uA)
     - at most 40
     - 20.71
     -
     -
     - extracted
   * - Output noise, 10 Hz to 100 kHz (uVrms), stretch
     - at most 200
     - 191.4
     - 173.8
     - 220.7 (missed)
     - extracted
   * - Model VREF less the transistors' (mV)
     - at most 3
     - -0.0009
     - -0.0025
     - 0.0093
     - model and extracted

The run ended ``SIGNOFF PASS``. The noise stretch row misses at ff_hot,
where the amplifier dominates (section 8). The worst corner with every cell
as a schematic (``signoff sim --schematic`` on commit 3a7f005, whose cells
are those of commit 9949ead) gives TC 22.08 ppm/C, PSRR at DC 66.1 dB,
phase margin 81.5 degrees and offset sigma 0.422 mV over 30 samples.

5. Untrimmed error budget
=========================

The output error before trim has a mismatch part and a corner part. The
table sets the measured parts beside the budget that one trim code covers.

.. list-table::
   :header-rows: 1
   :widths: 30 12 38 20

   * - Part
     - Budget (mV)
     - Figure (mV)
     - Source
   * - 3 sigma of mismatch at tt
     - 36
     - 19.6 from 30 samples (CI), 21.3 from 300 samples (``make mismatch``)
     - extracted
   * - 3 sigma of mismatch at tt, model
     - 36
     - 21.2 from 10,000 dice (``make model-sweep``)
     - model
   * - Corner shift, largest
     - 20
     - 4.2 (ff_hot)
     - extracted

The error model decomposes the mismatch part. Each block (the amplifier
with its bias and follower, the PNP pair, the core resistors and the
divider) was simulated with fixed-seed mismatch at tt, and the model
propagates each block sigma to VREF through its own equations. The table
is from ``make model-sweep`` (``model_sweep.rst``), with 300 block
samples.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Contributor
     - Block sigma
     - Sensitivity of VREF
     - Sigma of VREF (mV)
   * - Amplifier input offset
     - 0.605 mV
     - -11.46 mV/mV
     - 6.93
   * - Q1 against the Q2 units, delta-VBE
     - 0.068 mV
     - 10.92 mV/mV
     - 0.74
   * - R3
     - 0.192 %
     - -5.42 mV/%
     - 1.04
   * - R2
     - 0.061 %
     - 8.02 mV/%
     - 0.49
   * - R1
     - 0.060 %
     - -2.87 mV/%
     - 0.17
   * - Divider, Rb against Ra
     - 0.272 %
     - 0.32 mV/%
     - 0.09
   * - All, in power
     -
     -
     - 7.07
   * - 10,000 dice solved in full
     -
     -
     - 7.06
   * - Transistors, 300 samples (``make mismatch``)
     -
     -
     - 7.11

The amplifier's offset dominates, because the loop multiplies it by about
11.5 on its way to VREF. Drawing 10,000 dice through the full model gives the
distribution of the figure below, beside the 300 transistor samples of
``make mismatch``.

.. image:: mismatch_histogram.png

The model and its agreement with the transistors at each corner are in the
table below, from the same CI run. The model's VREF is compared with its
bench's own run of the whole reference, made as top_tran makes it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model VREF (V)
     - 1.200029
     - 1.196917
     - 1.195819
   * - Transistors' VREF, the bench's own run (V)
     - 1.200030
     - 1.196920
     - 1.195810
   * - Model less transistors (mV)
     - -0.0009
     - -0.0025
     - 0.0093
   * - Model box-method TC (ppm/C)
     - 21.36
     - 21.98
     - 22.11
   * - Transistors' TC, top_tc (ppm/C)
     - 21.34
     - 21.98
     - 22.09
   * - Model VBG (V)
     - 1.2334
     - 1.2302
     - 1.2290
   * - Core current in each leg (uA)
     - 2.51
     - 1.77
     - 3.66
   * - Amplifier's input difference at the loop's levels (uV)
     - -2.8
     - 2.8
     - -44.6
   * - Amplifier and follower gain to VBG (dB)
     - 97.2
     - 98.6
     - 84.5
   * - Model output sigma, 30 block samples (mV)
     - 6.78
     - 6.82
     - 7.16

The model holds the PNP's VBE(I, T) from a run at the same corner, because
the kit's resistor corner also moves the PNP's saturation current. Solved at
ff_hot with the PNP law of tt instead, it misses by 6.27 mV
(``model_sweep.rst``), more than the 3 mV that the row allows. A slip in
the drawn PNP array that leaves one Q2 emitter on the base ring (a planted
fault of the CI run) moves the transistors' VREF and not the model, and the
model row then misses by 27.0 to 46.3 mV at the three corners.

6. Temperature behaviour
========================

VREF follows a shallow bow over temperature, with its top near the middle
of the range. The figure shows the transistors' top_tc sweep at each corner
and the model's curve from the same corner's block runs.

.. image:: vref_temperature.png

7. Start-up and stability
=========================

After a 10 us supply ramp, VREF settles within 1 % in 15.0 us at tt, 10.8 us
at ss_cold and 18.0 us at ff_hot (extracted, CI). With a 3-sigma amplifier
offset of either sign (2.4 mV) at -40 and 125 C and at 2.7 and 3.6 V, the
slowest of the eight cases settles in 25.8 us (ss, 125 C, 2.7 V). VREF
overshoots its final value by at most 3.1 % at every corner and crossing
(``crossings.rst``). Once the loop runs, the start-up's node S sits below
0.1 V and its feed resistor carries 0.82 uA at tt, which the supply current
includes.

.. image:: startup.png

The loop is compensated by 3.3 pF of MIM capacitance at the amplifier's
output. The loop gain is taken at the follower gate by Tian's method, and
the table gives it from the same CI run (extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Loop gain at 1 Hz (dB)
     - 78.1
     - 80.9
     - 62.7
   * - Unity-gain frequency (kHz)
     - 78.3
     - 85.0
     - 63.9
   * - Phase margin (deg)
     - 82.1
     - 81.9
     - 81.8

At the fastest crossing of the ranges (ss, 2.7 V, -40 C, low resistors
and capacitors) the unity-gain frequency reaches 141 kHz with 79.7 degrees
of margin, the least of the 15 crossings (schematic, ``crossings.rst``).

.. image:: loop_gain.png

8. Supply rejection and noise
=============================

PSRR is the ratio of a supply ripple to the ripple at VREF, through 1 Ohm
of supply resistance.

.. image:: psrr.png

Output noise is integrated from 10 Hz to 100 kHz. The table gives the
transistors' .noise by block and the model's noise by contributor, both at
tt. The model refers each source to the amplifier's input and passes it
through the loop's own transfer, taken from the amplifier's AC run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Transistors, by block
     - uVrms
     - Model, by contributor (uVrms)
   * - Amplifier (amp)
     - 140.4
     - Amplifier with its bias and follower: 140.4
   * - Bias and follower
     - 12.2 and 1.5
     - (in the amplifier's figure)
   * - PNP array
     - 115.2
     - Q1 95.1, the Q2 units 67.6, together 116.7
   * - Core resistors (rnet)
     - 59.2
     - R1 9.0, R2 25.0, R3 52.7, together 59.1
   * - Divider
     - 4.2
     - 4.2
   * - Total
     - 191.4
     - 191.9

The figure shows the densities, the model's dashed.

.. image:: noise_density.png

9. Drawn core
=============

The amplifier, the PNP array and the ratio resistors are drawn with the
PDK's own devices placed by Magic's generators and joined by straight metal
(``make layout``). Each has a configuration of its own in which DRC, LVS and
one row are judged on the extracted cell at the three corners.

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
     - 101.6
     - 104.2
     - 86.1
     - 28872
   * - pnp_array
     - Delta-VBE over VT ln 8 at equal currents
     - 1.006 to 1.018
     - 1.0115
     - 1.0117
     - 1.0123
     - 481
   * - rnet
     - R1 over R3
     - 9.715 to 9.734
     - 9.7246
     - 9.7247
     - 9.7244
     - 5235

Every drawn cell has zero DRC errors and an LVS match in the same CI run.

The amplifier's input pair is a common-centroid ABBA/BAAB quad in one
n-well tied to its tail, with end dummies, and its sinks and mirror stacks
are interleaved with end dummies. The PNP array has Q1 at the centre of a 3
by 3 array. The resistor row interleaves R1 and R2 around R3 and the two
trim segments, with two dummies at each end. Pictures are in
``amp_layout.png``, ``pnp_array_layout.png`` and ``rnet_layout.png``
(``make plots``).

10. Records
===========

The runs that are too long for CI are kept as records, each naming its run.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Record
     - Target
     - Result
   * - Crossings of the ranges (``crossings.rst``)
     - ``make crossings``
     - 15 crossings, every row and the 100 mV fold margin met; fold margin
       at least 134.5 mV, overshoot at most 3.1 %
   * - 300 mismatch samples at tt (``mismatch.rst``)
     - ``make mismatch``
     - VREF sigma 7.11 mV (95 %: 6.58 to 7.73), offset sigma 0.605 mV
       (95 %: 0.560 to 0.658)
   * - Model sweep at tt (``model_sweep.rst``)
     - ``make model-sweep``
     - 10,000 dice, VREF sigma 7.06 mV; the PNP law of tt at ff_hot misses
       by 6.27 mV
   * - Slowest start-up with offset (``startup_slowest.png``)
     - ``make plots``
     - ss, 125 C, 2.7 V, -2.4 mV settles in 25.8 us
   * - Datasheet curves
     - ``make datasheet``
     - the figures of sections 5 to 8, each naming its run
