# Ankor

Ankor is a 1.2 V bandgap voltage reference IP on SKY130 for
power-management chips. It runs from a 2.7 to 3.6 V rail over -40 to 125 C,
drives a 10 pF MOS gate load, and draws about 20 uA at tt (section 2). It
starts untrimmed at 1.200 V, with an output error before trim budgeted at
36 mV of 3-sigma mismatch spread plus 20 mV of corner shift. One
chip-level trim code, loaded later through seven pins at logic levels,
then brings VREF within a few millivolts of 1.200 V over temperature.

The core is an emitter-side Kuijk loop with a 1:8 pair of substrate PNPs and
res_high_po ratio resistors. A PMOS-input folded cascode amplifier with
1400 um2 input devices holds the loop's offset near 0.59 mV sigma at tt
(section 2.4), and a native NMOS follower drives the core. A pair of
res_high_po resistors Rp from A and from B to VSS scales the bandgap
voltage VBG to 1.30 V, so that a trim string below it can reach 1.200 V
from any die in the untrimmed window. VREF is taken from one of the
string's 128 taps through a tree of native NMOS switches, whose code comes
from the pins TRIM0 to TRIM6 through level shifters from the logic supply
VDDL to VDD. With VDDL absent or the code at 0, the untrimmed tap is
selected. A constant-Vgs/R bias on res_xhigh_po feeds the amplifier, and a
resistor-fed start-up wakes the bias and the core, lifts the follower gate
only until the core conducts, and then turns itself off. The amplifier, the
PNP array and the core resistors are drawn, and every whole-reference
figure is simulated on their extracted netlists. An error model of the core
and the string (`ankor/model.py`), built from block runs at the same
corner, agrees with the transistors' VREF within 0.1 mV at every code and
corner. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

    VDD ──┬──────────────┬─────────────────────────┬──────────────────────────────────────┐
          │              │                         │                                      │
       ┌──┴───┐  PB PC   ┌┴────────────┐   OUT=VG  ┌┴─────────┐                            │
       │ bias ├──NB NC──►│ amp [drawn] ├──────────►│ follower │                            │
       └──┬───┘          │ folded      │           └────┬─────┘                            │
          │   ┌─────────►│ cascode     │                │ VBG ──► string ──T0..T127──► tree ──► VREF (10 pF gate load)
       ┌──┴───┴──┐ INP=A │ PMOS input  │ INN=B   ┌──────┴────────┐                   ▲ S0..S6, SB0..SB6
       │ startup ├─START►│             │◄──┐     │ rnet [drawn]  │           ┌───────┴────────┐
       └─────────┘   │   └─────────────┘   │     │ R1: VBG to A  │           │ shifter x7     │◄── VDDL
       lifts PB, VG  │                     │     │ R2: VBG to B  │           │ VDDL to VDD    │◄── TRIM0..TRIM6
       senses NB,    A ◄───────────────────┼─────┤ R3: B to EB   │           └────────────────┘
       VBG           │                     B ◄───┤ Rp: A, B to VSS│
                     │                           └──────┬────────┘
                  ┌──┴───────────────┐                  │ EB
                  │ pnp_array [drawn]│◄─────────────────┘
                  │ Q1 centre, Q2 x8,│
                  │ 16 dummies       │
                  └──────┬───────────┘
    VSS ─────────────────┴────────────────────────────────────────────────────────────────

The cells are hand-written SPICE subcircuits in `ip/`, except `rnet.sp` and
`string.sp`, which `ip/resistors.py` writes, and `tree.sp`, which
`ip/tree.py` writes. The top `ip/ankor.sp` wires them with estimated wire
loads for the routing between cells. The cells marked drawn have a Magic
script each in `layout/`. The string, the tree and the shifters are not
drawn yet.

The top subcircuit `ankor` has the pins below.

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and PNP collectors |
| VREF | output | 1.2 V reference, for MOS gates only (no DC load) |
| VDDL | supply | logic supply of the code pins, 1.62 to 1.98 V, or 0 V while absent |
| TRIM0 to TRIM6 | inputs at VDDL levels | trim code, two's complement, TRIM6 the sign; code 0 is the untrimmed tap, a positive code raises VREF by about 1.09 mV a step |

The table lists each cell with its ports.

| Cell | Ports | Content |
|---|---|---|
| ankor | VDD VSS VREF VDDL TRIM0..TRIM6 | top level |
| bias | VDD VSS PB PC NB NC | Vgs/R reference on 700 kOhm of res_xhigh_po_0p35, 1 uA, NB leg at 2 IB, PC leg, wide-swing NC leg |
| startup | VDD VSS PB VG NB VBG START | 4 MOhm feed, PB wake limited to about 1 uA, VG lift that stops once 0.95 VBG passes a threshold, series release on NB and 0.95 VBG |
| amp | VDD VSS INP INN OUT PB PC NB NC START | PMOS-input folded cascode, NB-limited START pull on the mirror gate, two 30 x 27.5 um MIM units to VSS (3.3 pF) |
| follower | VDD VG VBG VSS | two nfet_05v0_nvt, W/L 100 in all |
| pnp_array | EA EB VSS | 5 by 5 pnp_05v5_W3p40L3p40, Q1 at the centre, eight Q2 around it, a ring of 16 dummies |
| rnet | VBG A B EB VSS | R1 = R2 = 10.234 R3 of res_high_po_1p41 (units of l = 46 um, trims split at the row's ends), Rp of 20 res_high_po_0p35 units of l = 202 um from A and from B |
| string | VBG T0..T127 VSS | 52 long units below T0, 127 res_high_po_5p73 fine units of l = 8.31 um, one unit and a segment above T127, about 2 uA |
| tree | T0..T127 S0..S6 SB0..SB6 VREF VSS | binary tree of 254 native NMOS switches, w=2 l=1 |
| shifter | VDD VDDL VSS IN OUT OUTB | VDDL-to-VDD latch with a defined low side, one per code bit |

## 2. Results

### 2.1 The specification's rows

The table below holds the specification's rows from the CI run of commit
9949ead (`bash .ci/run` in a clean clone with an empty HOME on 2026-12-25),
read from that run's `build/signoff/ankor/spec/values.csv`. The three
corner columns come from the extracted netlists of the drawn cells (amp,
pnp_array, rnet) with the other cells as schematics. The model row compares
the error model's VREF with its bench's own run of the whole reference. The
last column is the worst corner with every cell as a schematic, from
`signoff sim --schematic` on commit 3a7f005, whose cells and testbench
figures are those of 9949ead. The schematic's mismatch spread is lower than
the extracted core's at the same seeds, and the 300-sample record of
section 2.3, on the extracted core, is the one to use.

| Row | Limit | tt | ss_cold | ff_hot | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| Output voltage, typical corner (V) | 1.144 to 1.256 | 1.2000 | | | 1.2000 | met |
| Output voltage, every corner (V) | 1.144 to 1.256 | 1.2000 | 1.1969 | 1.1958 | 1.1958 | met |
| Corner shift from tt (mV) | at most 20 | | -3.1 | -4.2 | 4.2 | met (goal 4.215) |
| Box-method TC, -40 to 125 C (ppm/C) | at most 50 | 21.34 | 21.98 | 22.09 | 22.08 | met |
| Mean +- 3 sigma under mismatch, 30 samples (mV) | 1144 to 1256 | 1183.8 to 1223.0 | 1180.3 to 1220.1 | 1179.5 to 1219.7 | 1178.8 to 1213.3 | met |
| Output sigma under mismatch, 30 samples (mV) | at most 12 | 6.53 | | | 4.97 | met |
| Amplifier offset sigma, 30 samples (mV) | at most 0.8 | 0.578 | | | 0.422 | met |
| PSRR at DC (dB) | at least 45 | 81.8 | 80.3 | 65.9 | 66.1 | met |
| PSRR at 100 kHz (dB), stretch | at least 30 | 36.1 | 36.9 | 34.4 | 37.3 | met |
| Loop phase margin (deg) | at least 55 | 82.1 | 81.9 | 81.8 | 81.5 | met |
| Start-up and settling to 1 % (us) | at most 50 | 15.0 | 10.8 | 18.0 | 17.5 | met |
| Supply current (uA) | at most 40 | 20.71 | | | 20.71 | met |
| Output noise, 10 Hz to 100 kHz (uVrms), stretch | at most 200 | 191.4 | 173.8 | 220.7 | 222.9 | missed at ff_hot |
| Model VREF less the transistors' (mV) | at most 3 | -0.0009 | -0.0025 | 0.0093 | | met |
| Start-up with 2.4 mV offset of each sign, -40 and 125 C, 2.7 and 3.6 V (us) | at most 50 | 22.6 | 25.8 | 19.5 | 25.0 | met (worst of 8 each) |

The run ended `SIGNOFF PASS`. The noise row is a stretch row, so its miss
at ff_hot is printed and gates nothing. The amplifier dominates there
(179.8 uVrms of 220.7). The planted faults were caught in the same run: the
start-up's wake device on NB fails row `startup` at every corner (97 to
150 us), and one Q2 emitter strapped to the base ring fails row `model` at
every corner (27.0 to 46.3 mV), because the transistors' VREF falls while
the model keeps the design's 1 to 8.

### 2.2 Drawn cells

Each drawn cell has its own configuration of kind analog, in which DRC,
LVS and one row on the cell alone are judged on the extracted netlist at
the three corners. The table gives the same CI run.

| Cell | Row | Limit | tt | ss_cold | ff_hot | DRC, LVS | Area (um2) |
|---|---|---|---|---|---|---|---|
| amp | DC gain into the follower gate (dB) | at least 70 | 101.6 | 104.2 | 86.1 | 0 errors, match | 28872 |
| pnp_array | delta-VBE over VT ln 8 at equal currents | 1.006 to 1.018 | 1.0115 | 1.0117 | 1.0123 | 0 errors, match | 481 |
| rnet | R1 over R3 | 9.715 to 9.734 | 9.7246 | 9.7247 | 9.7244 | 0 errors, match | 5235 |

The amplifier's pair is a common-centroid ABBA/BAAB quad in one n-well tied
to TAIL with end dummies, and its sinks and mirror stacks are interleaved
with end dummies. The PNP array has Q1 at the centre of a 3 by 3 array. The
resistor row interleaves R1 and R2 around R3 and the two trim segments, with
two dummies at each end. Pictures are in `doc/amp_layout.png`,
`doc/pnp_array_layout.png` and `doc/rnet_layout.png` (`make plots`).

### 2.3 Records outside CI

The records below are kept in `doc/` with the run that made them.

| Record | Target | Result |
|---|---|---|
| Crossings of the ranges (`doc/crossings.rst`) | `make crossings` | 15 crossings, every row and the 100 mV fold margin met; fold margin at least 134.5 mV, overshoot at most 3.1 % |
| 300 mismatch samples at tt (`doc/mismatch.rst`) | `make mismatch` | VREF sigma 7.11 mV (95 %: 6.58 to 7.73), offset sigma 0.605 mV (95 %: 0.560 to 0.658) |
| Slowest start-up with offset (`doc/startup_slowest.png`) | `make plots` | ss, 125 C, 2.7 V, -2.4 mV settles at 25.8 us |
| Model sweep at tt (`doc/model_sweep.rst`) | `make model-sweep` | 10,000 dice from 300 block samples, VREF sigma 7.06 mV against 7.11 mV on transistors; with the PNP law of tt, ff_hot misses by 6.27 mV |
| Datasheet curves (`doc/*.png`) | `make datasheet` | VREF against temperature, mismatch histogram, PSRR, loop gain, start-up and noise density |

One aim of the design is not met. The slowest start-up with a 3-sigma
offset takes 25.8 us (ss, 125 C, 2.7 V) against an aim of 25 us, and VBG
waits near 0.8 V for about 5 us after the hand-over in that case. VREF
overshoots by at most 3.1 % during start-up at every corner and crossing,
inside its aim of 5 %. Both are described in the design failures, section 1.

## 3. Use

The commands below serve the project.

| Command | What it does |
|---|---|
| `make` | characterises the reference at tt with every bench and prints the table (`make CORNER=ss_cold` for another corner) |
| `make layout` | draws the amplifier, the PNP array and the ratio resistors into `build/gds/` |
| `make test` | runs the pytest cases, draws the layout, then runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs the short benches at the crossings of the ranges and writes `doc/crossings.rst` |
| `make mismatch` | runs 300 mismatch samples at tt and writes `doc/mismatch.rst` |
| `make model-sweep` | runs the model bench at every corner and 300 block samples at tt, draws 10,000 dice through the model and writes `doc/model_sweep.rst` |
| `make datasheet` | reruns the two records above and the top benches, and draws the datasheet's curves into `doc/` |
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
| `bench/` | ngspice testbenches, the model bench and its block decks, the record and datasheet scripts |
| `ankor/` | raw-file reader, box-method coefficient, spread statistics, bench post scripts, the error model |
| `gmid/` | gm/ID tables of the 5 V devices and their sweep |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review findings, design failures, records and pictures |
