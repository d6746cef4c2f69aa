=============================
Ankor design review findings
=============================

1. Findings
===========

The architecture was reviewed before design work, by working concrete cases
through it at the worst corner. The table below keeps each finding with its
failing case, its severity, the fix taken (or the reason for none) and the
test or run that covers it. Findings R-1 onwards came from a second reading
of the plan and the specification, in which nothing was simulated.
Findings C-1 to C-7 came from a review of the first cut, whose figures were
rerun, and L-1 to L-5 from a review of the plan for the drawn core.
Findings T-1 to T-7 came from a review of the drawn core and the model, and
P-1 to P-5 from a review of the plan for the trimmed reference.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The kit's PNP puts the flattest VBG at 1.230 to 1.237 V, so the upper
       mismatch tail reaches past 1.256 V.
     - high
     - The ``divider`` cell scales VBG to 1.200 V outside the loop.
     - Row ``window`` (top_mc, 30 samples at each corner).
   * - DR-2
     - At ss_cold a strongly inverted follower puts its pole near 0.46 MHz
       and the margin falls to about 46 degrees.
     - high
     - Follower W/L of about 100 keeps it in weak inversion; Cc is sized
       for at most 150 kHz of unity-gain frequency at the fastest corner.
     - Row ``pm`` (top_loop at every corner, with the follower's vgs, gm
       and gmbs printed).
   * - DR-3
     - The loop bandwidth follows the Vgs/R bias, which ngspice also makes
       too weak at 125 C because res_xhigh_po loses its coefficient.
     - medium
     - Cc sized at the fastest crossing, with the bias resistor scaled.
     - top_loop at every crossing of ``make crossings``, the bias
       resistor scaled at four of them (doc/crossings.rst).
   * - DR-4
     - Sinks and top devices need more length than the 20.2 um bin allows,
       and the pair's gm/ID is lower than assumed.
     - medium
     - Series stacks of two devices, sinks about 1000 um2, the pair sized
       from the gm/ID tables.
     - Row ``offset`` (top_mc, 30 samples); 300 samples outside CI by
       ``make mismatch`` (doc/mismatch.rst).
   * - DR-5
     - With the start-up removed, VREF settles near 0.3 V and a settle
       time measured against that final value passes.
     - medium
     - top_tran prints the run's length (150 us) when the final VREF lies
       outside 1.144 to 1.256 V.
     - top_tran at tt with node S tied to VSS (see section 2).
   * - DR-6
     - The start-up may stay half on at ff_hot when its pull-downs only
       match the feed resistor.
     - medium
     - Each pull-down sinks at least three times the feed current at
       ff_hot; AC, TC and noise benches print nothing when V(S) exceeds
       0.1 V.
     - top_tran prints V(S) and the start-up feed current at every corner;
       crossing ff_high_rc_hot (ff, 125 C, 3.6 V, high resistors).
   * - DR-7
     - The resistor corner also moves the PNP saturation current, so a
       model that scales the current alone misses by about 6 mV.
     - medium
     - The model takes VBE(I, T) from a PNP run at the same corner.
     - Row ``model`` at every corner (bench ``model``); ff_hot solved with
       the PNP law of tt in ``make model-sweep`` (section 2).
   * - DR-8
     - The PNPs' own 1/f noise adds about 100 uVrms.
     - medium
     - None within the current budget, because noise is a stretch row.
       Noise is printed by contributor.
     - Row ``noise`` (top_noise at every corner); the model's noise by
       contributor, PNPs included, printed by bench ``model``.
   * - DR-9
     - The temperature coefficient budget left out the resistor body's
       coefficient and VAR.
     - medium
     - K is set to 0.25 % by one shorter series segment.
     - Row ``tc``; top_tc at tt with the trim segment moved each way
       (section 2).
   * - DR-10
     - ngspice reports the supply current as negative.
     - low
     - ``idd_ua`` is printed as the current drawn, positive.
     - Row ``idd`` (see section 2).
   * - DR-11
     - With every current forced, the amplifier's single-ended output has
       no defined DC level.
     - low
     - A PMOS cascode mirror at the top, with its cascodes on PC.
     - The mean of ``vos_mv`` in top_mc at tt.
   * - DR-12
     - The offset gain and corner terms were misstated.
     - low
     - Restated in the budgets.
     - Goal ``corner_shift_mv`` and row ``model``; the model's offset
       sensitivity of VREF (about -11.5 mV/mV at tt) in
       ``doc/model_sweep.rst``.
   * - R-1
     - At fast process and -40 C a VBG-gated start-up pull-down can hand
       over at about 0.65 V, below VBE, so a die whose amplifier offset
       opposes the tiny A - B then settles with VREF far below 1.2 V.
     - high
     - The start-up's VBG sense turns off only above a threshold that
       exceeds VBE at full current by a stated margin at every crossing.
     - Row ``startup_offset`` (top_start at each corner, -40 and 125 C,
       with a 3-sigma input offset of each sign).
   * - C-1
     - The start-up hands over while the amplifier's mirror gate still
       sits at VDD, so VBG waits about 6 us at 0.72 V (ff, 125 C, 2.7 V).
     - high
     - A START port on the amplifier pulls the mirror gate down while the
       start-up runs; the NB leg runs at 2 IB; two MIM units instead of
       three. The slowest case is 25.8 us, above the 25 us aim, with VBG
       waiting about 5 us after the hand-over when hot (design failures,
       section 1.4).
     - Row ``startup_offset`` at every corner and the waveform of the
       slowest case (doc/startup_slowest.png).
   * - C-2
     - The NC leg leaves the sinks about 50 mV above their saturation edge
       at ff_hot, and less once the bias resistor's coefficient is
       restored.
     - high
     - A wide-swing cascode bias: a replica of the fold cascode over a
       foot gated from NC in triode.
     - ``fold_margin_mv`` printed by top_loop at every corner, and at every
       crossing (at least 134 mV).
   * - C-3
     - No poly resistor of the IP could be drawn at the width it was
       written.
     - high
     - Every resistor is the kit's fixed-width device (res_high_po_1p41,
       res_xhigh_po_0p35); K and VREF closed again.
     - LVS of rnet (signoff/rnet.toml); rows ``tc``, ``window`` and
       ``spread``.
   * - C-4
     - Thirty samples do not show the offset row with confidence.
     - medium
     - None in the circuit: 300 samples give 0.605 mV with a 95 % interval
       of 0.560 to 0.658 mV.
     - ``make mismatch`` (doc/mismatch.rst).
   * - C-5
     - Block benches lived outside the sign-off and went stale.
     - medium
     - bench/blocks/ removed; each drawn cell has one corner-free bench run
       by its own configuration.
     - signoff/amp.toml, signoff/pnp_array.toml and signoff/rnet.toml in
       CI.
   * - C-6
     - VREF overshoots about 12 % at the cold end during start-up.
     - low
     - A weaker wake device, a weaker START pull and a release tap at
       0.95 VBG (design failures, section 1.5). The overshoot is printed
       by top_tran and is 3.1 % or less at every corner and crossing.
     - ``overshoot_pct`` of top_tran at every corner and crossing.
   * - C-7
     - The noise stretch row misses at ff_hot.
     - low
     - None, because the row is a stretch row. The wider loop of C-1 adds
       amplifier noise, so the miss grew.
     - Row ``noise`` at every corner, by contributor.
   * - L-1
     - The fixed-width resistors wrap the generic device as ``x0``, which
       moves top_tran's start-up current probe.
     - high
     - The probe moved in the same change.
     - Row ``startup`` and top_tran at every corner in CI.
   * - L-2
     - Device probes inside a drawn cell void the runs.
     - high
     - Benches read only node voltages inside drawn cells; the fold
       margin uses the vdsat of the bias cell's NB diode, which stays
       schematic; amp_gain is biased by the real bias and start-up.
     - top_loop and row ``gain`` of signoff/amp.toml at every corner.
   * - L-3
     - A 35 by 35 um MIM unit cannot be drawn.
     - medium
     - Units of 30 by 27.5 um in schematic and layout; two of them after
       C-1.
     - LVS of amp; row ``pm`` at every corner.
   * - L-4
     - A saturated NC replica fed from another mirror has no defined
       operating point.
     - high
     - The foot of the NC leg is gated from NC and runs in triode.
     - ``fold_margin_mv`` at every corner and crossing.
   * - L-5
     - A pull on the mirror gate needs a port on the amplifier.
     - medium
     - The START port was added before the amplifier was drawn. The pull
       is W=0.5 L=20, off with START below 0.1 V.
     - Row ``startup_offset``; the mean of ``vos_mv`` (0.002 mV over 300
       samples at tt, doc/mismatch.rst).
   * - T-1
     - A 1 us supply ramp drives VREF to 1.49 V at tt and 1.87 V at
       ff_hot, because START follows VDD, the lift follower takes VG near
       2 V and the amplifier's mirror sources while its gate lags.
     - high
     - The lift's gate is driven from START through an inverter on the
       0.95 VBG tap, so the lift stops once the core conducts; 1 MOhm under
       the wake device holds its pull near 1 uA; the amplifier's START pull
       is a switch under an NB-mirrored current of about IB (design
       failures, section 1.6).
     - Rows ``ramp_overshoot`` and ``ramp_settle`` (top_ramp at 1 us,
       10 us and 1 ms ramps, every corner).
   * - T-2
     - R3's two units stood alone in a ring between the trim segments, so
       an edge bias moved K by 0.5 to 1 %.
     - medium
     - Every l=46 unit, R3's among them, in one ring with R3 at its centre;
       each trim split into two halves at the row's ends beside dummies of
       their length.
     - Row ``ratio`` of signoff/rnet.toml; doc/rnet_layout.png.
   * - T-3
     - Every Q2 unit sat at the edge of the 3 by 3 PNP array.
     - low
     - A 5 by 5 array with a ring of 16 dummy units.
     - Row ``dvbe_ratio`` of signoff/pnp_array.toml;
       doc/pnp_array_layout.png.
   * - T-4
     - The amplifier sensed B at the far end of a metal3 bus.
     - low
     - B is labelled at R3's top terminal and EA on Q1's emitter.
     - The layout scripts (layout/rnet.tcl, layout/pnp_array.tcl).
   * - T-5
     - The model row held one side only.
     - medium
     - The locked row has min = -3 mV.
     - Row ``model`` at every corner.
   * - T-6
     - No passive tap can raise VREF, so a die whose untrimmed VREF is
       1.144 V could not be trimmed to 1.200 V.
     - high
     - The scaled core: Rp of res_high_po_0p35 from A and from B to VSS,
       VBG at 1.30 V, and a 128-tap string below it.
     - Rows ``trim_low``, ``trim_high`` and ``trimmed``.
   * - T-7
     - One of the two circuit faults was a layout patch.
     - medium
     - The tree switch of code +20 wired to its neighbour's tap.
     - Fault entries ``tree_tap_slip_steps`` and ``tree_tap_slip_model``.
   * - P-1
     - A model row on three codes would not catch a tree slip elsewhere.
     - high
     - Row ``model_trim`` compares all 128 codes, at most 0.5 mV.
     - Row ``model_trim`` at every corner and its fault entry.
   * - P-2
     - With steps under 1 mV the top code falls short of 1.256 V at
       corners below tt.
     - high
     - Steps of 1.09 mV at tt, from 5p73 fine units of l=8.31.
     - Rows ``trim_low``, ``trim_high`` and ``trim_step`` at every corner,
       and top_codes at every crossing (doc/crossings.rst).
   * - P-3
     - A settle time counted from VDD passing 2.7 V is never counted at
       ss_cold.
     - high
     - ``ramp_settle`` is counted from the ramp's end.
     - Row ``ramp_settle`` at ss_cold.
   * - P-4
     - A trim aimed at 1.200 V at 27 C spends most of the row on the bow.
     - medium
     - The search aims at 1.200 V plus the nominal curve's offset from the
       midpoint of its extremes, one number from the model's tt curve
       (``ankor/trim_target.json``, written by ``make trim-target``).
     - Rows ``trimmed`` and ``trimmed_samples``.
   * - P-5
     - Short fine units are mostly head, so the tap ratio drifts with
       temperature.
     - medium
     - The string runs at 2 uA with 5p73 units of l=8.31, whose one head
       is 10.8 % of the unit. The model takes the fine unit's law from its
       own run.
     - Rows ``trimmed`` and ``model_trim``.

The trimmed reference was reviewed once it was signed off, with CI
repeated in a clean clone and three short simulations. That review numbers
its findings R-1 to R-5 on its own, apart from the R-1 of the second
reading in the table above. The table below keeps them.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - A supply step from 2.7 to 3.6 V in 1 us moved VREF by 27 mV at
       every corner, through the follower's drain and the tree's switch
       gates, which both followed VDD.
     - high
     - A native cascode on the follower's drain with its gate one diode
       above VBG, and the shifters' outputs on VH, a rail below it that
       does not follow VDD (design failures, section 6.1).
     - Row ``line_step`` at every corner, 1 us and 10 us edges in both
       directions.
   * - R-2
     - A code pin driven while VDDL is absent set its bit, because the
       latch's pull-down took its gate from the raw pin.
     - medium
     - A second inverter on VDDL drives that pull-down (design failures,
       section 6.4).
     - Rows ``pins_no_vddl`` and ``shifter_pins_no_vddl`` at every corner.
   * - R-3
     - VREF is a source of 64 to 104 kOhm, which the datasheet did not
       state.
     - medium
     - The datasheet states the source impedance and the load VREF can
       take (datasheet, section 4.2).
     - Bench ``top_zout`` at codes 0, -64 and +63, printed by its rows at
       every corner.
   * - R-4
     - The 6 mV trimmed figure rested on 30 dice at tt.
     - low
     - The model's sweep takes 10,000 dice through the same trim search at
       every corner.
     - ``make model-sweep`` and its record, quoted in the datasheet
       (section 6.4).
   * - R-5
     - The bias cell's res_xhigh_po made no noise in the noise bench.
     - low
     - A noiseless -R and a noisy +R across each res_xhigh_po body, placed
       by the noise bench from the simulated netlist.
     - Row ``noise`` (stretch), which prints the noise with and without
       them, and row ``noise_pair``.

The plan for the current output was reviewed before its design, against
the specification, the kit's models and the gm/ID tables, with no
simulation. Its findings I-1 to I-5 are in the table below, with the row or
run that covers each in the CI run of commit b81bf03.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I-1
     - The law's bow was underestimated, and a trim to 1.000 uA at 27 C
       would leave the current about 1 % low at both ends.
     - medium
     - The current trim aims at 1.000 uA times the model's nominal tt
       curve at 27 C over the midpoint of its extremes, 1.005195 uA
       (``ankor/itrim_target.json``, ``make itrim-target``).
     - Rows ``iout_trimmed`` at every corner (0.69 to 0.86 %) and
       ``iout_trimmed_samples`` (worst of 30, 1.36 %).
   * - I-2
     - A replica leg on VG, or a g5v0d10v5 cascode on the follower's
       drain, has no headroom at ss_cold.
     - medium
     - The second term is made with gates only: a native-input amplifier
       holds X at VBG, and a PMOS-input amplifier whose input is a gate
       on A holds Y at VA and sinks R_X's current. The follower's cascode
       is native, on VN.
     - Rows ``iout_compliance`` (0.036 % at ss_cold) and ``line_step``
       (5.6 mV at ss_cold, 1 us edge).
   * - I-3
     - Matching, compliance and area of the mirrors could not all hold,
       and a binary mirror of 7 nA units would be large.
     - medium
     - The trim has three coarse bits of 1, 2 and 4 units of I/9 and three
       fine bits from an eight-unit divider (47 units in all). Each sink
       unit is a stack of three w=24 l=20 devices, 1440 um2, under a
       wide-swing cascode, with 11 pF on the cascode line.
     - Rows ``iout_compliance``, ``iout_step`` (0.572 to 0.887 %),
       ``iout_trimmed_samples`` and ``iout_ramp`` (28.3 us at ss_cold).
   * - I-4
     - A window row could not see a current code set while VDDL is
       absent.
     - medium
     - The ITRIM pins go through the repaired shifter cell.
     - Row ``iout_pins_no_vddl`` at every corner (0.000 %).
   * - I-5
     - A fault in the second term's ratio could pass, and a model that
       took the ratio from block runs would follow it.
     - medium
     - The model counts R_F's and R_X's units in ``ip/vtoi.sp`` and the
       trim's and sinks' units in ``ip/itrim.sp`` and ``ip/isink.sp``.
     - Fault ``vtoi_rx_half`` (R_X from 13 of its 27 units) fails row
       ``model_iout`` at every corner, by 13.9 to 19.3 % against 1 %.

2. Runs recorded for the findings
=================================

The runs below were made with ``signoff sim`` on 2026-12-25, on the
schematic unless said otherwise. The table gives each run and what it showed.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Run
     - Result
   * - DR-5
     - top_tran at tt on a copy of the design whose start-up node S is
       tied to VSS by 1 Ohm.
     - VREF ends at 61.6 mV and ``t_settle_us`` prints 150, so the row
       ``startup`` fails as it must.
   * - DR-10
     - top_tran at tt.
     - ``idd_ua`` prints 19.79 uA, positive, and ``startup_ua`` 0.83 uA.
   * - DR-11
     - top_mc at tt, 30 samples.
     - The mean of ``vos_mv`` is 0.092 mV (sigma 0.634 mV); the nominal
       loop offset is -0.002 mV.
   * - R-1
     - top_start at tt, ss_cold and ff_hot, each at -40 and 125 C, 2.7 and
       3.6 V, with -2.4 and +2.4 mV at the amplifier's inverting input.
     - All 24 runs settle, the slowest in 34.7 us (ss, 125 C, 2.7 V,
       +2.4 mV), against 50 us.
   * - DR-9
     - top_tc at tt on the schematic with R1's and R2's trim segment at
       14, 17, 20, 23 and 26 um (res_high_po_1p41, unit l=46), while the
       resistors were moved to fixed widths.
     - 25.6, 22.9, 21.3, 23.7 and 26.1 ppm/C; 20 um was kept.
   * - C-1, L-5
     - top_start at every corner in CI, and ``make plots`` for the slowest
       case.
     - Slowest 25.8 us (ss, 125 C, 2.7 V, -2.4 mV), against 34.7 us
       before.
   * - DR-7
     - ``make model-sweep`` on commit 9949ead: bench ``model`` at every
       corner, then ff_hot solved again with the PNP law of the tt run, the
       drawn core extracted.
     - The model misses the transistors by 6.27 mV at ff_hot with the PNP
       law of tt, against 0.009 mV with its own corner's law, so the
       row ``model`` (3 mV) needs the PNP run at the same corner.

   * - T-1
     - top_ramp at every corner with ramps of 1 us, 10 us and 1 ms,
       before and after the start-up repair (``signoff sim``, extracted
       core).
     - Before, 674 mV over the final value at ff_hot with a 1 us ramp and
       288 mV at tt. After, at most 0.36 mV anywhere, and settled to 1 %
       at most 17.3 us after the ramp's end (CI run of commit a7d1caa).
   * - T-6
     - top_tc at tt on the schematic with the scaled core, R1's two trim
       halves at 5, 8.5, 9.85, 10.8, 12, 14 and 18 um.
     - 29.2, 23.3, 21.2, 22.0, 23.7, 26.7 and 33.1 ppm/C; 9.85 um was kept.
       With Rp units of l=210 um the untrimmed tap gave 1.1985 V at tt,
       with 202 um 1.1999 V (top_tran, extracted core).

3. Departures from the plan
===========================

The circuit departs from the plan where simulation gave a better value.
The table lists each departure and its reason.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - Plan
     - Built, and why
   * - K = R1 / R3
     - 9.8 to 10, then about K (1 + R1/Rp) with the scaled core
     - 10.234 at 27 C (20 units and two 9.85 um halves over 2 units of
       res_high_po_1p41 at l=46), the flattest VREF at tt with the kit's
       PNP and resistor coefficients and R1/Rp of about 0.055.
   * - Divider, then the trim string
     - A tap of 0.970 on VBG; later a string of about 2 uA with 5.73 um
       fine units about 8 um long
     - The divider is gone. The string's fine units are l=8.31 um, because
       the kit's res_high_po model holds one head, not one at each end
       (design failures, section 5.1).
   * - Tree switches
     - nfet_g5v0d10v5 of w=8 l=1, or native
     - Native nfet_05v0_nvt of w=2 l=1, because the 5 V switches' junction
       leakage moved VREF by 0.73 to 1.40 mV at ff_hot (design failures,
       section 5.2).
   * - Trim search
     - Every code read, then the nearest kept
     - The untrimmed VREF gives a first guess, nine codes around it are
       read, and the window moves if the nearest code is on its edge, so
       that 33 searches fit in CI (design failures, section 5.9). The
       trimmed curve has seven temperatures against top_tc's 34.
   * - Follower VGS
     - 0.05 to 0.3 V above VBG
     - 0.34 V at tt (0.42 V at ss_cold), with W/L 100 at L = 2 um. A
       shorter device has an Early voltage of 4 V with its drain on VDD.
       The follower's inversion coefficient stays near 0.25.
   * - Start-up release
     - NB and VBG pull-downs in parallel
     - In series, with the VBG device on 0.95 VBG from a res_xhigh_po
       divider (findings R-1, C-1 and C-6).
   * - Cascode gate legs
     - Not specified
     - PC drops a res_xhigh_po ratio times the reference Vgs below VDD
       over a replica of the top cascode. NC is a wide-swing bias, a
       replica of the fold cascode over a triode foot gated from NC.
   * - Operating points
     - DC analyses with node sets
     - top_tc and top_mc power up by transient at each point from zero.
       The AC and noise benches take their operating point from a
       power-up transient (``optran``), because node sets landed on the
       zero-current state at some crossings.
   * - Current trim
     - A divider of identical units, such as an M-2M ladder, or a mirror
       at a larger internal current
     - A coarse mirror of three bits at u = I/9 and a fine NMOS divider of
       three bits at u/8, all of identical w=1 units behind PC cascodes,
       because a binary mirror of 247 units doubled every bench's run time
       (design failures, sections 7.1 to 7.3).
   * - Current trim search
     - A command bench like the VREF trim's, which it may share
     - The VREF and current windows are held in the same runs, ten
       microseconds a code, and one curve run reads VREF and all four
       outputs at each temperature.
   * - Error model bench
     - One bench with the block samples
     - Four benches on one script: ``model`` (the untrimmed VREF),
       ``model_codes`` (the sweep of every code, which the trim rows read
       too), ``model_mismatch`` (the block samples, at the corner's
       temperature alone) and ``model_iout``. A planted fault then runs
       only the part that its row reads, so CI stays under 30 minutes with
       the current output. ``make model-sweep`` runs the whole script with
       its samples at -40, 27 and 125 C.
   * - Compensation
     - Sized for 150 kHz at the fastest crossing
     - 3.3 pF, two MIM units: about 82 kHz at tt and 141 kHz at the
       fastest crossing (ss, -40 C, low R and C), margin at least 79.7
       degrees (doc/crossings.rst).
