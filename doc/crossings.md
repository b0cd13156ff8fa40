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
sits lowest, and at ff_wcs_cold, where wcs resistors put the knee of the
HP cascode gate limit (CGH) highest at 1.65 V.

## Design state

The run was made on commit 1eeb65a, whose circuits and layout are those of
the design as it stands (later commits change documents and shorten some
benches). The sweeps and
the stress bench reach +12 dBm available, and the stress bench enables HP
and disables it again at that drive. The run took 2830 s with two
simulations at a time, beside a whole `signoff run` for most of it.

## Results

A dash means that the sweep's measurement stopped because the output never
reached the level at which the row is read. A row that the specification
or our own list sets at one corner is marked so, and its figure at a
crossing is for information.

### Power sweeps, HP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| P1dB (dBm) | ≥ 10 | **– (top 9.64)** | 12.70 | **9.50** | – (top 8.31) | 13.33 |
| Drain efficiency at 10 dBm (%) | ≥ 25 | – | **23.01** | 28.74 | – | **22.51** |
| Total supply at 10 dBm (mW) | ≤ 80, typical | – | 88.3 | 72.1 | – | 90.3 |
| Lowest off-LP drain at 10 dBm (V) | ≥ −0.3 | – | 0.244 | −0.116 | – | 0.205 |
| Off LP gate swing at 10 dBm (mV) | ≤ 50 | – | 30.2 | 34.8 | – | 41.2 |
| Off LP pair conduction at 10 dBm (%) | ≤ 5 | – | 0.031 | 0.078 | – | 0.005 |
| HP CS drain at P1dB (V) | ≥ 0.2, slow_cold, stretch | – | 0.077 | 0.062 | – | 0.093 |

### Power sweeps, LP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| Drain efficiency at 0 dBm (%) | ≥ 15 | 19.64 | 15.42 | 19.62 | 19.40 | 15.45 |
| Drain efficiency at −6 dBm (%) | ≥ 10, typical, stretch | 8.84 | 7.07 | 9.18 | 8.88 | 7.03 |
| Off HP gate swing at 0 dBm (mV) | ≤ 50 | 28.7 | 17.6 | 20.0 | 34.1 | 16.0 |
| Off HP pair conduction at 0 dBm (%) | ≤ 5 | 0.24 | 0.14 | 0.11 | 0.09 | 0.14 |

### Quiescent state

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| HP pair quiescent current (mA) | 4 to 8 | 5.91 | 6.00 | 5.53 | 5.58 | 6.20 |
| LP pair quiescent current (mA) | ≤ 1 | 0.740 | 0.662 | 0.608 | 0.633 | 0.796 |
| VDD current in LP mode (mA) | ≥ 1.5 | 2.93 | 2.97 | 2.91 | 2.89 | 3.06 |
| VDD current when disabled (uA) | ≤ 100 | 49.9 | 50.0 | 49.9 | 49.9 | 50.0 |
| Capacitance on an HP tap (fF) | 440 to 540 | 489 | 490 | 495 | 495 | 484 |
| Capacitance on an LP tap (fF) | 110 to 190 | 148 | 148 | 149 | 149 | 147 |
| HP tank efficiency, devices on the tank (%) | | 77.9 | 77.8 | 78.0 | 77.9 | 77.8 |

Every copy in the quiescent bench passed its operating-point check at every
crossing.

### Transformer and stress

The transformer bench sees only the capacitor corner, so the three bcs
crossings agree, and so do the two wcs crossings.

| Figure | Row | bcs (ff_hot_low, ss_bcs_cold, ss_bcs_hot) | wcs (ss_cold_high, ff_wcs_cold) |
|---|---|---|---|
| HP tap resistance (ohm) | 95 to 100, typical | 100.64 | 91.24 |
| LP tap resistance (ohm) | 370 to 400, typical | 386.7 | 350.7 |
| Transformer efficiency, HP (%) | ≥ 75 | 78.07 | 77.93 |
| Transformer efficiency, LP (%) | ≥ 76 | 78.37 | 77.50 |
| Known answer (%) | 76.6 to 77.1 | 76.88 | 76.88 |

| Figure | Row | ss_cold_high | ff_wcs_cold |
|---|---|---|---|
| Worst sg13_lv device (V) | ≤ 1.6 | 1.349 | 1.443 |
| Worst sg13_hv device (V) | ≤ 3.0 | 2.991 | **3.156** |

## Misses

These cases miss a row that holds at every corner, or repeat a miss of the
locked corners. None is mended here.

- Off LP cascode over its rating with wcs resistors at 1.65 V. `stress` at
  ff_wcs_cold gives 3.156 V, where fast_cold (bcs resistors) gives 2.83 V
  and ss_cold_high 2.99 V. The knee of CGH is set by the reference current
  through an rppd, so wcs resistors raise it and let the fast HP stage
  swing further. A limit that the resistor corner does not move needs an
  on-chip voltage reference, which is not built (design review, L1).
- HP output at 1.35 V at the fast process and at bcs resistors. ff_hot_low
  tops out at 9.64 dBm and ss_bcs_cold gives P1dB = 9.50 dBm, where they
  gave 10.41 and 10.00 dBm with the CG gates at VDD. With bcs resistors
  the knee of CGH falls near or below 1.35 V, so the CG gates lose some of
  their drive (design review, L2). At ss_bcs_hot the sweep tops out at
  8.31 dBm, as slow_hot does, so `hp_p1db` and every row read at 10 dBm
  output are not measured there.
- HP drain efficiency at 10 dBm at 1.65 V. ss_cold_high gives 23.01% and
  ff_wcs_cold 22.51%, against 25%, as fast_cold gives 24.2%. With wcs
  capacitors the tank is tuned low and the HP taps show about 91 ohm.
  Total supply at 10 dBm is 88.3 and 90.3 mW there, over the 80 mW that
  the specification sets at typical only.

The stretch rows (`lp_de_m6dbm`, `cs_vds_peak`) are unmet here as at the
locked corners. The tap-resistance windows of the transformer bench are
held at typical only, because the capacitor corners move the tank's
resonance by about 4%, so their values above are not misses.

`make crossings` exits 1 when a run gives no figures, after writing the
table. Today that is the HP sweep at ff_hot_low and at ss_bcs_hot.
