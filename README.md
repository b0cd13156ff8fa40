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
CG gates at VDD, bypassed. Tuning cap_cmim across HPP-HPN.
```

## Results

These are the first cut's figures, from before the core was drawn: every
block is transistors at the schematic level, with estimated wire loads.
The Layout section below gives what the drawn core changes. Every figure
below is from the schematic, made by the whole `signoff run signoff/libpa.toml` that
`.ci/run` starts (its report is `build/signoff/libpa/report.json`). A dash
means that the bench's measurement stopped with an error at that corner,
because the output never reached the level at which the row is read.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| HP P1dB (dBm) | ≥ 10 | 9.45 | – | – | 12.36 | pending |
| HP drain efficiency at 10 dBm (%) | ≥ 25 | 25.2 | – | – | 24.0 | pending |
| Total supply at 10 dBm, HP (mW) | ≤ 80 | 75.5 | | | | met |
| LP drain efficiency at 0 dBm (%) | ≥ 15 | 17.6 | 18.8 | – | 16.0 | pending |
| LP drain efficiency at −6 dBm (%, stretch) | ≥ 10 | 8.34 | | | | unmet |
| LP / HP drain efficiency at 0 dBm | ≥ 2 | 2.49 (17.6% / 7.08%) | | | | met |
| H2 at 10 dBm (dBc), 10 mismatch samples | ≤ −30 | | – | | | pending |
| Rollett K, least from 0.5 to 8 GHz | > 1 | 156 | 170 | 169 | 176 | met |
| Largest \|Delta\| | < 1 | 0.34 | 0.36 | 0.33 | 0.36 | met |
| Largest sg13_lv voltage (V) | ≤ 1.6 | | | | 1.30 | met |
| Largest sg13_hv voltage (V) | ≤ 3.0 | | | | 2.57 | met |
| Margin of the states at +8 dBm drive (dB) | ≥ 0 | 0.43 | −2.27 | −4.19 | 3.02 | pending |
| Settling after EN and MODE edges (ns) | ≤ 500 | 267 | 319 | 337 | 222 | met |
| Model P1dB error (dB) | ≤ 0.5 | | | | | not built |

Our own rows, from the same run:

| Row | Limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| HP tap resistance, tank alone (ohm) | 95 to 100 | 98.9 | | | |
| LP tap resistance, tank alone (ohm) | 370 to 400 | 375.9 | | | |
| Transformer efficiency, HP / LP (%) | ≥ 75 / ≥ 76 | 77.9 / 77.9 | 77.8 / 77.2 | 77.8 / 77.2 | 77.8 / 78.3 |
| HP pair quiescent current (mA) | 4 to 8 | 6.27 | 5.27 | 5.58 | 7.00 |
| LP pair quiescent current (mA) | ≤ 1 | 0.54 | 0.42 | 0.45 | 0.60 |
| VDD current when disabled, reference included (uA) | ≤ 100 | 50.0 | 50.2 | 50.5 | 50.0 |
| Capacitance on an HP tap (fF) | 370 to 470 | 425 | 418 | 406 | 439 |
| Lowest off-LP drain at 10 dBm, HP mode (V) | ≥ −0.3 | −0.046 | – | – | 0.036 |
| Off LP gate swing at 10 dBm, HP mode (mV) | ≤ 50 | 25.8 | – | – | 24.7 |
| Off HP gate swing at 0 dBm, LP mode (mV) | ≤ 50 | 27.5 | 33.4 | – | 18.5 |

The corners are typical (tt, 1.5 V, 27 C), slow_cold (ss, 1.35 V, −20 C),
slow_hot (ss, 1.35 V, 85 C) and fast_cold (ff, 1.65 V, −20 C), with the
resistor and capacitor corners to match. HP output power is the open
problem. The HP driver section puts at most about 0.45 V on the CS gates,
and the sg13_hv cascode drops 0.6 to 0.7 V at the 38 mA peak, so the stage
compresses before 10 dBm at the slow corners. `doc/failures.md` gives the
attempts so far, and `signoff/pending` lists every row that is not met.

## Run time

On the 8-core machine, `bash .ci/run` from a fresh clone took 821 s and
1220 s in two runs of the same design, most of it the whole `signoff run`,
which runs its benches in parallel with one ngspice thread each. One `hp_sweep` at typical took 84 s of CPU
(`signoff sim signoff/libpa.toml hp_sweep --corner typical`, run alone).
The longest single runs are `sequence` at each corner, about 10 minutes
each.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `libpa` | `spice/libpa.spice` | Top level with pins VDD VDDPA VSS INP INN EN MODE IREF OUT, estimated wire loads |
| `libpa_driver` | `xschem/libpa_driver.sch` | 100 ohm rsil termination, an HP and an LP common-source section of sg13_hv_nmos with rsil loads |
| `libpa_core` | `xschem/libpa_core.sch`, `layout/libpa_core.tcl` | HP pair, LP pair and bias, drawn in Magic and simulated extracted |
| `libpa_hp_pair`, `libpa_lp_pair` | `xschem/` | sg13_lv_nmos CS under sg13_hv_nmos CG per side, CG gates tied, fed from VDD and bypassed |
| `libpa_bias` | `xschem/libpa_bias.sch` | IREF mirror, a cascoded replica per bias line, rppd isolation, sg13_hv steering and inverters |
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
picture above is the GDS of that build, drawn by `make picture`; it shows
the drawn core, not its extraction. From left to right: the HP bypass
plates, the HP pair, the bias, the LP pair and its plates, with the rails
and the pin labels along the bottom and the tap ports on TopMetal2 at the
top of each pair.

Each pair is a row of CS units in ABBA order with a dummy at each end,
under a row of CG units, inside a ptap ring with a bar between the rows.
The gates are contacted at both ends of every finger. Sources sit on the
outer columns of each unit and drains on the inner ones, which keeps the
tap capacitance near what the schematic models give. The drains of the CG
row leave on Metal3 bands, stacked up to one TopMetal1 strap per side that
carries the tap to its TopMetal2 port. The HP and LP replicas are the end
devices of the bias, level with the CS row of their pair.

Magic extracts every finger as its own device, so the fingers are wide to
keep the extracted runs short. The finger counts in the schematics match
the drawing:

| Device | Fingers x width (um) |
|---|---|
| HP CS, per side | 24 x 25 |
| HP CG, per side | 26 x 30.77 |
| LP CS, per side | 4 x 12.5 |
| LP CG, per side | 8 x 25 |
| MRHG, MRLG, MSLG, MSHG | 1 finger each |
| MCHG, MCLG, MCHD, MCLD, MR0, MRH, MRL | 1 finger each |
| MRHD, MDHG0, MDHG1 | 1 finger each |

Magic writes no EXTBlock over the rppd bodies, so `layout/extblock.py` adds
it to the GDS that sign-off reads.

`signoff run signoff/libpa_core.toml` judges the drawn core alone. Its
bench `core` runs the core with its taps on the supply, its gate lines
loaded by the driver's output coupling capacitors and 50 uA into IREF, and
reads both pairs' quiescent currents at the taps through EN and MODE edges.
The run took 16 s on the 8-core machine (51 s of CPU).

| Figure | Value |
|---|---|
| Area | 117,800 um2 |
| DRC (kit KLayout deck) | 0 errors |
| LVS | match |
| core.steer_db, typical / slow_cold / slow_hot / fast_cold | 72.3 / 75.3 / 69.2 / 75.6 dB (at least 20) |
| Planted fault `cs_gate_other_side` | caught by LVS |

The extraction changes these figures of the amplifier at typical, each from
one `signoff sim signoff/libpa.toml BENCH --corner typical` with and without
`--schematic` (schematic with the finger counts above):

| Figure | Schematic | Extracted core |
|---|---|---|
| Capacitance on an HP tap, HP mode (fF) | 477.9 | 494.0 |
| Capacitance on an LP tap, HP mode (fF) | 123.6 | 147.5 |
| HP P1dB (dBm) | 9.32 | 12.18 |
| HP drain efficiency at 10 dBm (%) | 25.10 | 25.04 |
| Small-signal gain, lowest level of `hp_sweep` (dB) | 7.88 | 7.29 |
| Second harmonic at the top level of `hp_sweep`, +9 dBm available (dBc) | -77.7 | -59.5 |
| CPU time of `hp_sweep` (s) | 55 | 165 |

The tap figures include the 60 fF and 40 fF estimated routes to the
transformer, which stay in `spice/libpa.spice`. The extracted stage starts
with less gain and expands more before it compresses, so its P1dB, read
against the gain at the lowest level, lies higher. The larger second
harmonic comes from the drawn imbalance between the sides (the DP strap and
the CSP bar on the left, the DN strap and the CSN bar on the right). Under
load from other runs the same extracted `hp_sweep` took up to 191 s. With
the extracted core, single runs at typical took 165 s of CPU for
`hp_sweep`, 139 s for `lp_sweep`, 314 s for `backoff` (DE ratio 2.81) and
91 s for `quiescent`, each run alone. With the wider
fingers the HP quiescent current is 7.8 mA at typical and 8.7 mA at
fast_cold, on the schematic as on the extraction, against 6.3 mA with the
first cut's 2.5 um fingers. The HP replica MRHG is one 15 um finger, and
the CS current follows the ratio of the finger widths: with 15 um CS
fingers it is 6.6 mA at typical, at the cost of 32 more extracted devices.

## Using it

The PDK must be installed under `PDK_ROOT` (default `/opt/pdk`), with xschem,
ngspice, Magic and `signoff` on the path, and `PYTHON_EXE` naming a Python
with the `klayout` module. Two commands do everything from a fresh clone:

```
make typical      # builds the netlists and prints every bench's figures at the typical corner
bash .ci/run      # installs what is missing, runs the tests and the whole sign-off (make check)
```

`make test` runs only the tests of the measurement scripts, `make layout`
builds the core's layout and `make picture` redraws `doc/libpa_core.png`
from it.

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
| `benches/` | One ngspice deck per bench, `libpa_bench.inc` (source, load, supplies), measurement scripts in Tcl |
| `tests/` | Tests of the measurement scripts, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `libpa.toml`, `libpa_core.toml`, the copied limits, `pending` |
| `doc/` | Design review table, design failure notes, picture of the core |
