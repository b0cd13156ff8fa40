# Libpa

Libpa is a 2.4 GHz dual-mode power amplifier for the transmitter of a
wearable medical radio, designed on IHP SG13G2. Its point is drain efficiency
at 0 dBm output, which in LP mode must be at least twice what the same
amplifier gives in HP mode. It gets there with a switchless reconfigurable
output transformer: the HP pair drives the inner taps of a two-segment
primary (about 100 ohm differential), the LP pair drives both segments in
series (four times that), and only the bias decides which pair conducts. No
switch sits in the RF path.

```
                 VDD                                         VDDPA (centre tap)
INP ─┬─ Cin ─┬─ HP section ── Chp ── HP CS gates                  |
  100 R      │   (rsil loads)                LPP ─ B+ ─ HPP ─ A+ ─┴─ A- ─ HPN ─ B- ─ LPN
INN ─┴─ Cin ─┴─ LP section ── Clp ── LP CS gates                    k = 0.75, Q = 10
                                                       secondary ─┬─ OUT (50 ohm)
IREF, EN, MODE ── bias ── rppd ── CS gate lines                   C2
                           driver section gate lines             VSS
HP CG gates on CGH (VDD, pulled down at 1.65 V by a knee and the limiter),
LP CG gates at VDD, both bypassed. Tuning cap_cmim across HPP-HPN.
```

## Results

Every row below runs on the drawn core, extracted with its wiring
capacitance, with the driver, tank and top level as schematics. The
figures come from the whole `signoff run signoff/libpa.toml` that
`bash .ci/run` made on a fresh clone of commit 9d00167 (its report is
`build/signoff/libpa/report.json`), with the same circuits and figures as
the runs of d705264, 2ecf225 and b803ebc that earlier notes name. Later commits
change documents and the pending list only. A dash means that the
sweep never reached the level at which the row is read, and the sweep's
top output is given instead.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| HP P1dB (dBm) | ≥ 10 | 12.01 | 9.28 | – (top 8.44) | 11.92 | pending |
| HP drain efficiency at 10 dBm (%) | ≥ 25 | 25.9 | 26.4 | – | 24.3 | pending |
| Total supply at 10 dBm, HP (mW) | ≤ 80 | 76.7 | | | | met |
| LP drain efficiency at 0 dBm (%) | ≥ 15 | 17.7 | 18.8 | 18.6 | 16.2 | met |
| LP drain efficiency at −6 dBm (%, stretch) | ≥ 10 | 8.05 | | | | unmet |
| LP / HP drain efficiency at 0 dBm | ≥ 2 | 2.49 (17.67% / 7.08%) | | | | met |
| H2 at 10 dBm (dBc), worst of 10 mismatch samples | ≤ −30 | | −51.83 over nine samples; sample 6 tops out at 9.97 dBm; fails on the schematic, where no sample reaches 10 dBm (run below) | | | pending |
| Rollett K, least from 0.5 to 8 GHz | ≥ 1 | 235 | 252 | 259 | 293 | met |
| Largest \|Delta\| | ≤ 1 | 0.35 | 0.36 | 0.34 | 0.37 | met |
| Largest sg13_lv voltage (V) | ≤ 1.6 | | | | 1.17 | met |
| Largest sg13_hv voltage (V) | ≤ 3.0 | | | | 2.81 | met |
| Margin of the states at +8 dBm drive (dB) | ≥ 0 | 1.45 | −0.36 | −2.13 | 1.38 | pending |
| Settling after EN and MODE edges (ns) | ≤ 500 | 266 | 411 | 407 | 285 | met |
| Model P1dB error (dB) | ≤ 0.5 | 0.0724 | | | | met |

Our own rows, from the same runs:

| Row | Limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| HP tap resistance, tank alone (ohm) | 95 to 100 | 98.4 | | | |
| LP tap resistance, tank alone (ohm) | 370 to 400 | 380.6 | | | |
| Transformer efficiency, HP / LP (%) | ≥ 75 / ≥ 76 | 78.2 / 78.2 | 78.0 / 77.7 | 78.0 / 77.7 | 78.2 / 78.5 |
| HP pair quiescent current (mA) | 4 to 8 | 6.03 | 5.53 | 5.62 | 6.04 |
| LP pair quiescent current (mA) | ≤ 1 | 0.69 | 0.57 | 0.57 | 0.84 |
| VDD current when disabled, reference included (uA, stretch) | ≤ 100 | 84.6 | 75.9 | 87.1 | 83.4 |
| VDDPA current when disabled (uA) | ≤ 1 | 0.089 | 0.082 | 0.192 | 0.066 |
| Capacitance on an HP tap (fF) | 440 to 540 | 492 | 496 | 496 | 479 |
| Off LP gate swing at 10 dBm, HP mode (mV) | ≤ 50 | 41.2 | 28.4 | – | 42.5 |
| Off HP gate swing at 0 dBm, LP mode (mV) | ≤ 50 | 21.8 | 21.6 | 41.7 | 15.5 |
| VDD current in LP mode (mA) | ≥ 1.5 | 3.01 | 2.90 | 2.88 | 3.20 |
| Largest sg13_hv / sg13_lv voltage, `stress` (V) | ≤ 3.0 / ≤ 1.6 | | 2.35 / 1.17 | | |
| Largest sg13_hv voltage, 2:1 VSWR at 45 degrees (V) | ≤ 3.0 | | | | 3.40 (pending) |
| Limiter trip, off LP cascode voltage over ten mismatch samples (V) | 2.65 to 2.85 | | | | 2.705 to 2.772 |

The corners are typical (tt, 1.5 V, 27 C), slow_cold (ss, 1.35 V, −20 C),
slow_hot (ss, 1.35 V, 85 C) and fast_cold (ff, 1.65 V, −20 C), with the
resistor and capacitor corners to match. HP output power at 1.35 V falls
short at the slow corners, and on the extracted core one of the ten H2
mismatch samples at slow_cold tops out just under 10 dBm, so its H2 cannot
be read there; these wait for a boost of CGH above VDD at 1.35 V, which is
not built. On the schematic, the view that the specification names for the
H2 row, HP reaches 10 dBm at slow_cold in none of the ten samples (tops of
7.62 to 7.80 dBm with +12 dBm available, `signoff sim
signoff/libpa.toml h2 --schematic --corner slow_cold` on 725a3f5), so the
row fails there in every sample, because the kit's model gives the
schematic's HP CG, one instance of w = 800 um with ng = 26, seven times
the gate resistance of the 26 drawn fingers. HP drain efficiency at 10 dBm
misses at fast_cold, and misses also at 1.65 V with slow transistors at
−20 C (22.57%) and with fast transistors and wcs passives at −20 C
(21.79%, both in `make crossings`, `doc/crossings.md`), and fails with
fast transistors at 1.65 V and 85 C (23.61%), all on the extracted core
(the last from `signoff sim signoff/libpa.toml hp_sweep --corner fast_cold
--at temp=85` on 725a3f5). The drawn HP stage is strong enough at 1.65 V to swing the outer taps past what the off LP
cascode is rated for, so the HP CG gates sit on CGH. A knee made from a
PTAT current lowers CGH as VDD rises, and the CGH limiter senses the
outer-tap peaks against a replica of the off LP cascode node plus an
offset from an npn13G2 VBE, and sinks CGH once the off LP cascode voltage
passes about 2.75 V. At 50 ohm that holds the off LP CG at 2.81 V at
fast_cold and 2.35 V at slow_cold, and at 2.46 to 2.96 V at fast_cold
over ten mismatch samples (extracted core, `make stress-mismatch` on
167acc9, a commit with the circuits, layout and benches of 6f23097 that is
not in main's history), within the 3.0 V budget over mismatch; the 2.85 V
budget is that of 50 ohm without mismatch. Into a 2:1 VSWR load the worst phase
still reaches 3.40 V at fast_cold while the drive rises from nothing in
20 ns, which `signoff/pending` lists. `doc/failures.md` gives the attempts
and the analysis, and `signoff/pending` lists every row that is not met.

The `model` bench of the CI run of 9d00167 gives the model row
(0.0724 dB). The complex-envelope model, fitted to
the extracted core at typical, gives P1dB of 11.48 dBm (HP) and 5.96 dBm
(LP) against 11.43 and 5.89 dBm from an independent transistor sweep, and
an average drain efficiency of 20.05% over -6 to 10 dBm output with the
better mode
at each power. The [datasheet](doc/datasheet.md) gives the model, its
plots and the pins, states and use of Libpa.

Three faults are planted as patches on a copy, and the sign-off's faults
check must see each caught: the LP driver section fed from the HP
section's bias line (caught by `vdd_lp_mode`), the core's LP drains wired
to the HP taps at the top level, which moves the model's LP compression
point from 6.0 to 1.1 dBm (caught by `de_ratio_0dbm`), and a CS finger of
the drawn core contacted to the other side's gate line (caught by LVS in
`signoff/libpa_core.toml`).

## Run time

The CGH limiter about doubled the extracted core (397 devices and 1034
wiring capacitors, against 252 and 481), which slows every bench, and CI
now also runs `stress` at slow_cold, the `vswr` bench and ten `limiter`
samples. CI no longer meets the specification's aim of 30 minutes, which
`signoff/pending` lists. The CI run of the landed 4fa682f took 3144 s on
the 8-core machine and failed because `stress` and `sequence` overran
signoff's 30-minute limit for one run beside the others; those benches
now allow 60 minutes. The whole CI run of 2ecf225, made beside `make vswr`, `make crossings`
and `make steps`, spent 5730 s in its spec check and failed only because
the `model` bench overran the same limit, which is now 60 minutes too.
`bash .ci/run` on a fresh clone of b803ebc, with the same circuits,
passed in 3748 s (verdict OPEN for libpa, every failing row pending, and
PASS for libpa_core), for its first minutes beside the end of other long
runs. The CI run on landing 6f23097 took 3281 s, and `bash .ci/run` on a
fresh clone of d705264, alone on the machine, passed in 3939 s (the spec
check 3511 s, the faults 362 s), and on a fresh clone of 9d00167, alone
on the machine, in 3794 s (the spec check 3340 s, the faults 384 s).
The design failure notes ("CI over its 30-minute aim") give the CPU of
each bench. signoff starts runs in the order of the
rows, so `stress` and `sequence` start after the sweeps, H2 and
stability and set the end of the run, and the own rows' benches come
last. ngspice's KLU solver gave the same figures in about 0.55 of the
time, but stopped runs of the core with the 36-unit PTAT array at their
first step, so every configuration uses Sparse. The sequence runs at
reltol = 3e-4, which moved its levels at typical by 0.02 dB against the
1e-4 of every other bench.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `libpa` | `spice/libpa.spice` | Top level with pins VDD VDDPA VSS INP INN EN MODE IREF OUT, estimated wire loads |
| `libpa_driver` | `xschem/libpa_driver.sch` | 100 ohm rsil termination, an HP and an LP common-source section of sg13_hv_nmos with rsil loads |
| `libpa_core` | `xschem/libpa_core.sch`, `layout/libpa_core.tcl` | HP pair, LP pair and bias, drawn in Magic and simulated extracted |
| `libpa_hp_pair`, `libpa_lp_pair` | `xschem/` | sg13_lv_nmos CS under sg13_hv_nmos CG per side, CG gates tied and bypassed, fed from CGH (HP) or VDD (LP) |
| `libpa_bias` | `xschem/libpa_bias.sch` | IREF mirror, a cascoded replica per bias line, rppd isolation, sg13_hv steering and inverters, the HP cascode gate limit (CGH) |
| `libpa_xfmr`, `libpa_tank` | `spice/libpa_xfmr.spice` | Lumped transformer, C2 from OUT to VSS and the capacitor across the HP taps |

| EN | MODE | State |
|---|---|---|
| 0 | x | Disabled, every CS gate line at 0 V |
| 1 | 1 | HP: HP driver section and HP pair biased, class AB |
| 1 | 0 | LP: LP driver section and LP pair biased, near class B |

Drain efficiency is the fundamental power in the 50 ohm load over the DC
power into VDDPA, the centre tap. Total supply power adds VDD, which feeds
the driver and bias, and the 50 uA reference drawn from it.

## Layout

![libpa_core](doc/libpa_core.png)

The core is drawn by `layout/libpa_core.tcl`, which places the kit's Magic
device generators and wires them (`make layout`, into `build/layout`). The
picture above is the GDS of that build, drawn by `make picture`. From left
to right it shows the HP bypass plates, the HP pair, the bias, the LP pair
and its plates, with the rails and the pin labels along the bottom and the
tap ports on TopMetal2 at the top of each pair. The CGH limiter's tap
senses and peak followers sit in a block right above the LP pair.

Each pair is a row of CS units in ABBA order with a dummy at each end,
under a row of CG units, inside a ptap ring with a bar between the rows.
The gates are contacted at both ends of every finger. Sources sit on the
outer columns of each unit and drains on the inner ones. The drains of the
CG row leave on Metal3 bands, stacked up to one TopMetal1 strap per side
that carries the tap to its TopMetal2 port. The HP and LP replicas are the
end devices of the bias, level with the CS row of their pair. The LP gate
lines drop to their rails at the LP end of the bias, so that their rails
stay short. Magic
extracts every finger as its own device, so the fingers are wide to keep
the extracted runs short, and the schematics' finger counts follow the
drawing:

| Device | Fingers x width (um) |
|---|---|
| HP CS, per side | 24 x 25 |
| HP CG, per side | 26 x 30.77 |
| LP CS, per side | 8 x 13.75 |
| LP CG, per side | 8 x 25 |
| HP gate replica MRHG | 2 x 12.5 |
| CG gate limit mirror MGO | 16 x 4 |
| CG gate limit switch MGE | 8 x 10 |
| CG gate limit knee sink MGS | 4 x 15.3 |
| CGH sink MGX | 10 x 10 |
| Comparator pair MCA, MCB | 4 x 10 each |
| Comparator tail MCT | 8 x 16 |
| Comparator loads MNA, MNC | 2 x 16 each |
| Reference sink MNQ | 2 x 8 |
| Every other bias device | 1 finger |

Magic writes no EXTBlock over the rppd bodies, so `layout/extblock.py` adds
it to the GDS that sign-off reads.

`signoff run signoff/libpa_core.toml` judges the drawn core alone: DRC with
the kit's KLayout deck (0 errors), LVS (match), an area of 174,520 um2 (about 152,000 um2 before the PTAT array grew to 36 units), the
row `core_steering` and the planted layout fault `cs_gate_other_side`,
which LVS catches. Its bench `core` runs the core with its taps on the
supply, its gate lines loaded by the driver's output coupling capacitors
and 50 uA into IREF, and reads both pairs' quiescent currents at the taps
through EN and MODE edges.

The extraction matters more than its wiring. The kit's model gives a
multi-finger instance (the schematic's HP CG, w = 800 um with ng = 26) a
gate resistance of 39 ohm, where the 26 fingers that Magic extracts give
5.6 ohm in parallel. The schematic's CG gate is therefore not bypassed at
the carrier, and the schematic HP stage compresses early. With the same
bench and driver, `hp_sweep` at typical gave P1dB = 9.73 dBm on the
schematic and 12.31 dBm on the extracted core, before the HP cascode gate
limit was added (scratch runs of the same deck, described in
`doc/failures.md`). The extraction adds 16 fF to each HP
tap and 24 fF to each LP tap, and the tank is tuned for the extracted taps.
An extracted `hp_sweep` takes about 190 s of CPU against about 60 s on the
schematic.

### Bias groups

The CGH limiter is drawn as groups, listed by row in
`layout/libpa_core.tcl`. Each group joins its own devices on Metal3 bands
and brings every net to a Metal4 column beside it. A column runs on to the
net's channel track when the net has one in `bias_nets`, and otherwise the
net stays inside the group. A row that runs out of room pushes the rest of
the core along.

| Table | Row | Groups |
|---|---|---|
| `bias_groups_lower` | below the channel after side A | MGX and MND, MNA and MNC, the PTAT NMOS mirror, MSU, QR, RFA, RFB |
| `bias_groups_upper` | above the channel after the compensation caps | the PTAT PMOS mirror (MPT1 to MPT3, MCT in two halves, MCE) |
| `bias_groups_over_caps` | over the compensation caps | the PTAT npn13G2 array (four QT1 units in two pairs about the centre of 32 QT2 units, 4 by 9 inside a ring of dummies), RPT in one segment |
| `bias_groups_over_pmos` | over the PMOS well and the short resistors | MCA and MCB, RGA, RGB, the start-up devices with MRP and MNR |

The two higher rows reach the channel past what lies under them. The row
over the PMOS well comes down on Metal5, so it crosses the lower row's
Metal4 columns, and where its via down to a track would land on one of
them it steps sideways first. The bias resistors that are short enough
go first and sit under that row. Every vertical Metal4 and Metal5 run is
recorded while drawing, and one that would touch another net stops the
build and names both nets.

Every track raises the core by 1.2 um, about 850 um2. Nets whose spans do
not overlap share a track, written in braces in `bias_nets`, and the build
stops if they come to overlap after a change. The limiter's 14 channel
nets take six tracks of their own and ride on three short existing ones.

| Kind | Shape | Nets | Drawn as |
|---|---|---|---|
| `npn` | rows top down, one letter a device, `d` a dummy | `{C B E}` for each letter | the kit's npn13G2 cells abutted on shared, contacted substrate-tie rings, dummies on VSS |
| `pair` | `type w_finger l units`, for example `sg13_lv_pmos 5 1 dABBAd` | `{S D_A G_A D_B G_B}` | two-finger units in their own NWell, ntap ring on S |
| `mos` | `type body units`, for example `sg13_hv_nmos VSS dACCAd` | `{w_finger l nf {D G S}}` for each letter | one type of MOS in a ptap ring (NMOS) or its own NWell with an ntap ring (PMOS), source and drain bands on the channel side, gate bands on the far side |
| `chain` | `w l_segment segments` | `{R1 R2}` | rppd segments in series, `bar 0` |
| `plate` | plate size in um | `{top bottom}` | one cap_cmim |

A `mos` dummy is a letter with every terminal on the body net. A lower
`mos` row is drawn upside down, so that MGX, for example, reaches the CGH
track about 8 um above its drain band.

A few things about these kinds are not obvious:

- Magic's npn13G2 generator draws GDS that the kit's deck refuses. The
  script reads `sg13g2_pr.gds` after `gds readonly true`, keeps only
  npn13G2 and its base cell, and places that. The cell's ring has no
  contacts of its own, so the group contacts it. Magic finds one
  unconnected emitter and swaps le and we, and signoff mends both.
- A dummy npn13G2 or MOS with every terminal on one net is dropped by LVS
  on both sides, so dummies get no schematic instance. The extracted netlist
  keeps them.
- A schematic net that reaches only input pins (an npn base, a MOS gate)
  makes xschem exit with code 10, so make rejects the netlist even though it
  was written.
- A thin-oxide PMOS needs its own NWell, 1.8 um from any well on another
  net (NW.b1). The ThickGateOx that Magic grows around HV diffusion
  (0.27 um, bridging gaps under 0.86 um) does not reach it. An sg13_lv_pmos
  between two sg13_hv_pmos with their wells abutting still extracted as a
  thin device, with no TGO error.
- LVS merges a chain into one resistor of the whole length, so the schematic
  holds one rppd instance with the total `l`. In simulation every segment
  adds its two heads (35 ohm um over w each), so 8 segments of 50 um at
  1 um width read about 490 ohm above a single 400 um resistor.
  `layout/extblock.py` gives every rppd cell its EXTBlock.
- The kit's netgen setup does not swap the two plates of a cap_cmim, so
  the top plate must carry the schematic's first pin. That is why CSP2 and
  CSN2 have LSP and LSN on top, reached on TopMetal1, and VSS below.
- An sg13_hv_pmos cell's bounding box includes its NWell, so its gate
  contacts lie 0.4 um in from the box edge, against 0.15 um for NMOS and
  sg13_lv_pmos.
- Magic's GDS output reports about 160 problems on the substrate ties of
  the npn13G2 arrays. The kit's deck passes them.

### Tap sense block

The sense nets LSP and LSN never leave the block above the LP pair, which
is mirrored about the pair's centre line. CSP1 and CSN1 sit on the LP tap
ports, fed by TopMetal1 tabs from the straps. Their bottom plates run out
on Metal5 to one via stack per side, on the lower head of RSP or RSN,
which also takes the top plate of CSP2 or CSN2 on TopMetal1 and a Metal4
run under that plate to the follower's base. A VSS spine runs up between
the two halves to the follower array's ring.

The followers are a 2x2 common centroid (QPP and QPN on one diagonal, QMA
and QMB on the other) inside a ring of dummies. The LSP and LSN columns sit
next to the ring, shielded on their outer side by the VDD and VSS
columns, and both run up to the same height so that the two nets are
equally long. LF takes a column on each side of the array, so that no LF
band runs beside a sense net. The bleeds (MNH and MNM, with dummies) and
the hold plates (CHH and CHM) sit above the block's own small channel
(`sense_nets`), which joins the main tracks at the channel's east end.

The extraction in the `.ci/run` of b803ebc, whose layout is that of the
present main, gives these wiring capacitances, summed over every extracted
capacitor on the net (`cells.spice` of a run folder). The LP tap row is
older: it is the part that the block adds over the pair alone, from the
extraction at 2f76a2b, before the PTAT array grew.

| Net | Wiring (fF) |
|---|---|
| LPP, LPN | 1.2 each, over the pair alone (2f76a2b) |
| LSP | 8.8 |
| LSN | 9.5 |
| CGH | 113.5 (71 before the limiter) |

## Using it

The PDK must be installed under `PDK_ROOT` (default `/opt/pdk`), with xschem,
ngspice, Magic and `signoff` on the path, and `PYTHON_EXE` naming a Python
with the `klayout` module. The model needs NumPy and SciPy and the plots
Matplotlib, which the make targets install into that Python where they are
missing. Two commands do everything from a fresh clone:

```
make typical      # builds the netlists and prints every bench's figures at the typical corner
bash .ci/run      # installs what is missing, runs the tests and the whole sign-off (make check)
```

`make test` runs only the tests of the measurement scripts and the model,
`make layout` builds the core's layout and `make picture` redraws
`doc/libpa_core.png` from it. `make plots` reruns the benches behind the
datasheet's plots at typical and redraws them, and `make model-corners`
fits the model at every corner into `doc/model_corners.md`. `make probe CORNER=slow_hot` saves the HP CS and CG drain currents
apart in a probed copy of the schematic and prints their peaks, the
cascode node's range and its charge current at P1dB. `make crossings` runs
the short benches at the crossings of the ranges, outside CI. `make vswr`
runs the `vswr` bench at fast_cold into a 2:1 VSWR load at eight phases and
records the worst device voltages in `doc/load_mismatch.md`
(`benches/record.tcl` writes it, about an hour of CPU). `make steps` records
in `doc/limiter_steps.md` how CGH settles and rings after drive steps and
after each EN and MODE edge at fast_cold, one run for each of the six
steps, six at a time (42 to 47 minutes each on 1403cd8): every step
settles within 20 mV in at most 305.5 ns, after disabled to HP, and rings
by at most 16.5 mV. `make stress-mismatch` runs the
`stress` bench at fast_cold over ten mismatch samples and records the worst
device voltages of each in `doc/stress_mismatch.md` (about four hours of
CPU; each run holds about 8 GB by its end, so `RECORD_JOBS` stays at 2 on a
machine with 23 GB).

The project needs `signoff`, the sign-off command installed on the machine.
It runs every bench at the locked corners and judges each figure against the
specification's rows. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `spice/` | Top level and transformer |
| `layout/` | Magic script of the core, EXTBlock and picture scripts for KLayout |
| `benches/` | One ngspice deck per bench, `libpa_unloaded.inc` (source, supplies) and `libpa_bench.inc` (the same with the 50 ohm load), measurement scripts in Tcl, `record.tcl` for the records of the long runs |
| `model/` | The complex-envelope model (`envelope.py`), its fit (`fit.py`), the `model` bench (`bench.py`) and the corner table (`corners.py`), in Python |
| `tests/` | Tests of the measurement scripts (Tcl) and of the model (Python), own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `libpa.toml`, `libpa_core.toml`, the copied limits, `pending` |
| `doc/` | [Datasheet](doc/datasheet.md) and its plots (`plots.py`), design review table, design failure notes, the model at every corner, picture of the core |
