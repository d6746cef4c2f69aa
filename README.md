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

The cells are hand-written SPICE subcircuits in `ip/`, except `rnet.sp` and
`string.sp`, which `ip/resistors.py` writes, and `tree.sp`, which
`ip/tree.py` writes. The top `ip/ankor.sp` wires them with estimated wire
loads for the routing between cells. The cells marked drawn have a Magic
script each in `layout/`. The follower, the rail, the string, the tree and
the shifters are not drawn yet.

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
| follower | VDD VN START VG VBG VSS | two nfet_05v0_nvt, W/L 100 in all, under a native cascode on VN, and a drain feed from START during start-up |
| rail | VDD VSS PB NB VBG VN VH | VN one NMOS diode above VBG on IB/2, VH a native follower below it with 3.6 pF, neither referred to VDD |
| pnp_array | EA EB VSS | 5 by 5 pnp_05v5_W3p40L3p40, Q1 at the centre, eight Q2 around it, a ring of 16 dummies |
| rnet | VBG A B EB VSS | R1 = R2 = 10.234 R3 of res_high_po_1p41 (units of l = 46 um, trims split at the row's ends), Rp of 20 res_high_po_0p35 units of l = 202 um from A and from B |
| string | VBG T0..T127 VSS | 52 long units below T0, 127 res_high_po_5p73 fine units of l = 8.31 um, one unit and a segment above T127, about 2 uA |
| tree | T0..T127 S0..S6 SB0..SB6 VREF VSS | binary tree of 254 native NMOS switches, w=4 l=1 |
| shifter | VDD VH VDDL VSS IN OUT OUTB | VDDL-to-VDD latch with a defined low side and two VDDL inverters ahead of it, outputs swinging to VH, one per code bit |

## 2. Results

### 2.1 The specification's rows

The table below holds the specification's rows from the CI run of commit
a7d1caa (`bash .ci/run` in a clean clone with an empty HOME on 2026-12-25,
22 minutes), read from that run's `build/signoff/ankor/spec/values.csv`.
Every row is taken untrimmed, at code 0 with the code pins driven from
VDDL. The corners come from the extracted netlists of the drawn cells (amp,
pnp_array, rnet), with the other cells as schematics; signoff labels them
"schematic" in values.csv all the same, and the run's `cells.spice` is the
record of what was simulated. The model row compares the error model's
VREF with its bench's own run of the whole reference.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output voltage, typical corner (V) | 1.144 to 1.256 | 1.1999 | | | met |
| Output voltage, every corner (V) | 1.144 to 1.256 | 1.1999 | 1.1978 | 1.1950 | met |
| Corner shift from tt (mV) | at most 20 | | -2.2 | -4.9 | met (goal 4.939) |
| Box-method TC, -40 to 125 C (ppm/C) | at most 50 | 21.51 | 24.23 | 22.04 | met |
| Mean +- 3 sigma under mismatch, 30 samples (mV) | 1144 to 1256 | 1180.9 to 1221.2 | 1178.6 to 1219.3 | 1175.5 to 1216.3 | met |
| Output sigma under mismatch, 30 samples (mV) | at most 12 | 6.72 | | | met |
| Amplifier offset sigma, 30 samples (mV) | at most 0.8 | 0.562 | | | met |
| PSRR at DC (dB) | at least 45 | 81.7 | 80.1 | 65.7 | met |
| PSRR at 100 kHz (dB), stretch | at least 30 | 31.0 | 31.0 | 30.5 | met |
| Loop phase margin (deg) | at least 55 | 82.1 | 82.2 | 81.8 | met |
| Start-up and settling to 1 % after a 10 us ramp (us) | at most 50 | 18.8 | 18.4 | 21.6 | met |
| Supply current (uA) | at most 40 | 20.01 | | | met |
| Output noise, 10 Hz to 100 kHz (uVrms), stretch | at most 200 | 186.8 | 170.1 | 214.8 | missed at ff_hot |
| Model VREF less the transistors' (mV) | -3 to 3 | 0.025 | 0.028 | 0.083 | met |
| Start-up with 2.4 mV offset of each sign, -40 and 125 C, 2.7 and 3.6 V, slowest of 8 (us) | at most 50 | 27.4 | 31.3 | 23.6 | met |

The run ended `SIGNOFF PASS` on all four configurations, and
`signoff/pending` is empty. The noise row is a stretch row, so its miss at
ff_hot is printed and gates nothing. The amplifier dominates there (174.4
of 214.8 uVrms). The switch tree is counted in that figure as its
on-resistance from the operating point (4.9 to 6.8 uVrms), because its
switches carry no current and their channel noise in `.noise` is not 4kTR.

### 2.2 Trim, ramps and the logic supply

These are the project's own rows beside the specification's, from the same
CI run. The code reaches the reference through its pins, driven to VDDL or
VSS through 1 kOhm with 5 ns edges.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VREF with VDDL at 0 V (V) | 1.144 to 1.256 | 1.1999 | 1.1978 | 1.1950 | met |
| VREF at code -64 (V) | at most 1.140 | 1.1304 | 1.1279 | 1.1263 | met |
| VREF at code +63 (V) | at least 1.260 | 1.2684 | 1.2666 | 1.2626 | met |
| Smallest and largest step (mV) | 0.3 to 1.2 | 1.077 to 1.096 | 1.077 to 1.101 | 1.061 to 1.085 | met |
| Model against transistors, worst of 128 codes (mV) | at most 0.5 | 0.032 | 0.039 | 0.097 | met |
| Trimmed at 27 C, worst distance from 1.200 V over -40 to 125 C (mV) | at most 6 | 2.18 | 3.24 | 2.52 | met |
| The same, worst of 30 samples (mV) | at most 6 | 4.50 | | | met |
| VREF moved by off-switch leakage (mV) | at most 0.3 | 0.027 | 0.030 | 0.088 | met |
| Shifter output with VDDL at 0 V (uV) | within 100 mV | 0.014 | 0.011 | 0.23 | met |
| Shifter output while VDD ramps, VDDL at 0 V (mV) | within 100 mV | 3.7 | 4.5 | 2.9 | met |
| VREF overshoot after a 1 us, 10 us and 1 ms ramp (mV) | at most 60 | 0.13, 0.14, 0.23 | 0.13, 0.12, 0.36 | 0.11, 0.12, 0.30 | met |
| Settling to 1 % after the ramp's end (us) | at most 50 | 14.4, 8.8, 0 | 13.1, 8.5, 0 | 17.3, 11.6, 0 | met |

The trim search aims every die at 1.202034 V at 27 C, that is 1.200 V plus
the offset of the model's nominal tt curve at 27 C from the midpoint of its
extremes (`ankor/trim_target.json`, written by `make trim-target`). At tt
the nominal curve spans 4.23 mV over temperature, so half of it (2.11 mV)
and the chosen code's residue (0.07 mV) make the 2.18 mV of the row. Over
the 30 samples the untrimmed VREF at 27 C spreads from 1.1882 to 1.2147 V,
the codes chosen run from -11 to +13, and the trimmed error runs from 2.02
to 4.50 mV (mean 2.93 mV).

The planted faults were caught in the same run. The start-up's wake device
on NB fails row `startup` at every corner (150 us). One Q2 emitter strapped
to the base ring fails row `model` at every corner (27.0 to 46.4 mV),
because the transistors' VREF falls while the model keeps the design's 1
to 8. The tree switch of code +20 wired to its neighbour's tap fails row
`trim_step` at every corner (steps of -0.012 to 2.19 mV) and row
`model_trim` (1.12 to 1.15 mV), because the model takes its tap ratios from
the string's counts.

### 2.3 Drawn cells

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

### 2.4 Records outside CI

The records below are kept in `doc/` with the run that made them.

| Record | Target | Result |
|---|---|---|
| Crossings of the ranges (`doc/crossings.rst`) | `make crossings` | 15 crossings, every row, the trim range and the 100 mV fold margin met; code +63 at least 1.262 V, fold margin at least 134.5 mV, start-up overshoot at most 0.062 % |
| 300 mismatch samples at tt (`doc/mismatch.rst`) | `make mismatch` | VREF sigma 6.76 mV (95 %: 6.26 to 7.35), offset sigma 0.589 mV (95 %: 0.545 to 0.640) |
| Model sweep at tt (`doc/model_sweep.rst`) | `make model-sweep` | 10,000 dice from 300 block samples against the transistors' record |
| Trim target (`ankor/trim_target.json`) | `make trim-target` | 1.202034 V from the model's tt curve |
| Datasheet curves (`doc/*.png`) | `make datasheet`, `make trim-plots` | VREF against temperature, mismatch histogram, PSRR, loop gain, start-up, noise density, VREF against code, trimmed samples, supply ramps |

Two aims of the design are not met. The slowest start-up with a 3-sigma
offset takes 31.3 us (ss, 125 C, 2.7 V) against an aim of 25 us, because
the start-up now stops lifting the follower gate once the core conducts;
the row allows 50 us. The noise stretch row misses at ff_hot. Both are
described in the design failures (sections 1.4 and 1.6).

## 3. Use

The commands below serve the project.

| Command | What it does |
|---|---|
| `make` | characterises the reference at tt with every bench and prints the table (`make CORNER=ss_cold` for another corner) |
| `make layout` | draws the amplifier, the PNP array and the core resistors into `build/gds/` |
| `make test` | runs the pytest cases, draws the layout, then runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs the short benches at the crossings of the ranges and writes `doc/crossings.rst` |
| `make mismatch` | runs 300 mismatch samples at tt and writes `doc/mismatch.rst` |
| `make model-sweep` | runs the model bench at every corner and 300 block samples at tt, draws 10,000 dice through the model and writes `doc/model_sweep.rst` |
| `make datasheet` | reruns the two records above and the top benches, and draws the datasheet's curves into `doc/` |
| `make trim-target` | runs the model bench at tt and writes the trim target into `ankor/trim_target.json` |
| `make trim-plots` | draws VREF against code, the trimmed samples and the supply ramps into `doc/` from the last `signoff run` of `signoff/ankor.toml` |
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
| `bench/` | ngspice testbenches, and the command benches (model, trim, noise) with their decks |
| `records/` | the scripts that make the records and pictures in `doc/` |
| `ankor/` | raw-file reader, box-method coefficient, spread statistics, bench post scripts, the error model, the trim code law and search, the trim target |
| `gmid/` | gm/ID tables of the 5 V devices and their sweep |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review findings, design failures, records and pictures |
