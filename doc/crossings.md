# Crossings of the supply, temperature and process ranges

The four locked corners pair the slow process with low supply and the fast
process with high supply and cold, each with its own resistor and capacitor
corner. The ranges allow other pairings, so before the corners count as
closed we run each block's shortest bench once at the crossings below. They
run outside CI, by `make crossings`, which writes every figure into
`build/crossings/table.txt`. Every figure here simulates the drawn core,
extracted, with the driver and tank as schematics.

| Crossing | Process | Supply | Temperature | Resistors, capacitors | How it is run |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.35 V | 85 C | bcs | `signoff/libpa.toml`, fast_cold with `--at vdd=1.35 --at temp=85` |
| ss_cold_high | ss | 1.65 V | −20 C | wcs | `signoff/libpa.toml`, slow_cold with `--at vdd=1.65` |
| ss_bcs_cold | ss | 1.35 V | −20 C | bcs | `benches/crossings.toml`, corner ss_bcs_cold |
| ss_bcs_hot | ss | 1.35 V | 85 C | bcs | `benches/crossings.toml`, corner ss_bcs_hot |
| ff_wcs_cold | ff | 1.65 V | −20 C | wcs | `benches/crossings.toml`, corner ff_wcs_cold |

The first is fast and hot at low supply. The second is slow and cold at
high supply, where the off LP cascode node sits lowest, so `stress` runs
there too. The last three put the
passives' corners against the transistors'. `signoff sim` sets supply and
temperature with `--at` but not the resistor and capacitor corners, so those
three come from `benches/crossings.toml`, which holds only the corners and
the same bench entries and judges no row. The table records, for every run,
the corner line that signoff wrote at the top of its deck.

At each crossing we run `xfmr`, `quiescent`, `hp_sweep` and `lp_sweep`.
The sweeps are the shortest benches that exercise the driver and both
pairs. `stress` also runs at ss_cold_high, where the off LP cascode node
sits lowest, and at ff_wcs_cold, where wcs resistors put the old knee of
the HP cascode gate line (CGH) highest at 1.65 V. These two are the cases
in which the CGH limiter must hold the off LP cascode within 3.0 V.

## Design state

The run was made by `make crossings` on commit a04a7d6, the design with
the CGH limiter and its PTAT array of 36 npn13G2, whose configurations
then selected ngspice's KLU solver (the figures that KLU and Sparse both
gave agree to five digits; a later commit returned to Sparse after KLU
stopped some runs). It ran two simulations at a time beside a whole
`signoff run` and other long runs. The stress run at ff_wcs_cold overran
the 30-minute limit there, so it was rerun alone by `signoff sim
benches/crossings.toml stress --corner ff_wcs_cold` with a 60-minute
limit, on the same circuits with the Sparse solver. The figures of the
design before the limiter (commit 1eeb65a) are given beside the new ones
where they moved.

## Results

A dash means that the sweep's measurement stopped because the output never
reached the level at which the row is read. A row that the specification
or our own list sets at one corner is marked so, and its figure at a
crossing is for information. A miss is in bold.

### Power sweeps, HP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| P1dB (dBm) | ≥ 10 | 10.24 (top 9.64 before) | 10.88 (12.70) | **9.73** (9.50) | – (top 8.97; 8.31) | 10.42 (13.33) |
| Drain efficiency at 10 dBm (%) | ≥ 25 | 28.26 | **22.57** (23.01) | 28.99 | – | **21.79** (22.51) |
| Total supply at 10 dBm (mW) | ≤ 80, typical | 66.9 | 89.5 | 71.6 | – | 92.2 |
| Lowest off-LP drain at 10 dBm (V) | ≥ −0.3 | −0.187 | 0.257 | −0.140 | – | 0.214 |
| Off LP gate swing at 10 dBm (mV) | ≤ 50 | 48.4 | 28.9 | 34.9 | – | 38.8 |
| Off LP pair conduction at 10 dBm (%) | ≤ 5 | 0.010 | 0.029 | 0.070 | – | 0.006 |
| HP CS drain at P1dB (V) | ≥ 0.2, slow_cold, stretch | 0.099 | 0.065 | 0.062 | – | 0.070 |

### Power sweeps, LP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| Drain efficiency at 0 dBm (%) | ≥ 15 | 19.64 | 15.56 | 19.64 | 19.43 | 15.59 |
| Drain efficiency at −6 dBm (%) | ≥ 10, typical, stretch | 8.86 | 7.13 | 9.18 | 8.91 | 7.09 |
| Off HP gate swing at 0 dBm (mV) | ≤ 50 | 29.4 | 17.9 | 20.4 | 35.0 | 16.2 |
| Off HP pair conduction at 0 dBm (%) | ≤ 5 | 0.25 | 0.13 | 0.10 | 0.09 | 0.13 |

### Quiescent state

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| HP pair quiescent current (mA) | 4 to 8 | 6.13 | 5.86 | 5.55 | 5.64 | 5.97 |
| LP pair quiescent current (mA) | ≤ 1 | 0.741 | 0.661 | 0.607 | 0.632 | 0.795 |
| VDD current in LP mode (mA) | ≥ 1.5 | 3.01 | 3.04 | 2.98 | 2.98 | 3.13 |
| VDD current when disabled (uA) | ≤ 100, stretch | 95.2 | 77.1 | 81.3 | 94.6 | 77.8 |
| VDDPA current when disabled (uA) | ≤ 1 | 0.875 | 0.068 | 0.069 | 0.128 | 0.070 |
| Capacitance on an HP tap (fF) | 440 to 540 | 492 | 487 | 496 | 496 | 478 |
| Capacitance on an LP tap (fF) | 110 to 190 | 162 | 165 | 163 | 163 | 164 |
| HP tank efficiency, devices on the tank (%) | | 77.9 | 77.8 | 78.0 | 78.0 | 77.8 |

The disabled VDD current includes the 50 uA reference and the limiter's
PTAT cell, which stays biased when disabled. Every copy in the quiescent
bench passed its operating-point check at every crossing.

### Transformer and stress

The transformer bench sees only the capacitor corner, so the three bcs
crossings agree, and so do the two wcs crossings.

| Figure | Row | bcs (ff_hot_low, ss_bcs_cold, ss_bcs_hot) | wcs (ss_cold_high, ff_wcs_cold) |
|---|---|---|---|
| HP tap resistance (ohm) | 95 to 100, typical | 99.79 | 91.84 |
| LP tap resistance (ohm) | 370 to 400, typical | 386.4 | 355.3 |
| Transformer efficiency, HP (%) | ≥ 75 | 78.18 | 78.01 |
| Transformer efficiency, LP (%) | ≥ 76 | 78.45 | 77.71 |
| Known answer (%) | 76.6 to 77.1 | 76.88 | 76.88 |

| Figure | Row | ss_cold_high | ff_wcs_cold |
|---|---|---|---|
| Worst sg13_lv device (V) | ≤ 1.6 | 1.253 (1.349) | 1.433 (1.443) |
| Worst sg13_hv device (V) | ≤ 3.0 | 2.639 (2.991) | 2.490 (3.156) |

## Misses

These cases miss a row that holds at every corner, or repeat a miss of the
locked corners. None is mended here.

- HP output at 1.35 V at the slow process. ss_bcs_cold gives P1dB =
  9.73 dBm (9.50 dBm before the limiter), and at ss_bcs_hot the sweep tops
  out at 8.97 dBm, as slow_hot does, so `hp_p1db` and every row read at
  10 dBm output are not measured there. Both wait for the boost of CGH
  above VDD at 1.35 V, as the locked slow corners do.
- HP drain efficiency at 10 dBm at 1.65 V. ss_cold_high gives 22.57% and
  ff_wcs_cold 21.79%, against 25%, as fast_cold gives 24.2%. With wcs
  capacitors the tank is tuned low and the HP taps show about 91 ohm, and
  at 1.65 V the knee holds CGH down. Total supply at 10 dBm is 89.5 and
  92.2 mW there, over the 80 mW that the specification sets at typical
  only.

With the limiter, both 1.65 V crossings hold the off LP cascode well
inside its rating: 2.639 V at ss_cold_high and 2.490 V at ff_wcs_cold,
where the old knee let 2.991 and 3.156 V through.

The knee on the PTAT current lowers CGH at 1.65 V at every process, so
P1dB at ss_cold_high and ff_wcs_cold fell from 12.70 and 13.33 dBm to
10.88 and 10.42 dBm, still above 10 dBm; at 1.35 V the crossings gained
(ff_hot_low now reaches 10 dBm and ss_bcs_cold rose by 0.23 dB), since
the old knee, set by the reference current through an rppd, reached
below 1.35 V with bcs resistors.

The stretch rows (`lp_de_m6dbm`, `cs_vds_peak`) are unmet here as at the
locked corners. The tap-resistance windows of the transformer bench are
held at typical only, because the capacitor corners move the tank's
resonance by about 4%, so their values above are not misses.

`make crossings` exits 1 when a run gives no figures, after writing the
table. In this run that is the HP sweep at ss_bcs_hot and the stress run at
ff_wcs_cold that overran its limit.
