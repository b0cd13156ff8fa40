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
pairs.

## Design state

The run was made on commit 0d1bf8d, whose circuits and layout are those of
the design as it stands (the later commits change benches, documents and
the order of the sign-off runs). The sweeps reach +12 dBm available. The
run took 1907 s with two simulations at a time, beside a CI run.

## Results

A dash means that the sweep's measurement stopped because the output never
reached the level at which the row is read. A row that the specification
or our own list sets at one corner is marked so, and its figure at a
crossing is for information.

### Power sweeps, HP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| P1dB (dBm) | ≥ 10 | 10.41 | 14.04 | 10.00 | – (top 9.15) | 14.56 |
| Drain efficiency at 10 dBm (%) | ≥ 25 | 28.22 | **23.15** | 29.15 | – | **22.44** |
| Total supply at 10 dBm (mW) | ≤ 80, typical | 66.8 | 87.9 | 71.2 | – | 90.1 |
| Lowest off-LP drain at 10 dBm (V) | ≥ −0.3 | −0.192 | 0.220 | −0.129 | – | 0.187 |
| Off LP gate swing at 10 dBm (mV) | ≤ 50 | 49.2 | 31.0 | 37.1 | – | 40.3 |
| Off LP pair conduction at 10 dBm (%) | ≤ 5 | 0.006 | 0.013 | 0.071 | – | 0.022 |
| HP CS drain at P1dB (V) | ≥ 0.2, slow_cold, stretch | 0.102 | 0.094 | 0.064 | – | 0.134 |

### Power sweeps, LP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| Drain efficiency at 0 dBm (%) | ≥ 15 | 19.76 | 15.45 | 19.69 | 19.53 | 15.46 |
| Drain efficiency at −6 dBm (%) | ≥ 10, typical, stretch | 8.88 | 7.08 | 9.17 | 8.94 | 7.04 |
| Off HP gate swing at 0 dBm (mV) | ≤ 50 | 32.2 | 19.2 | 21.6 | 38.6 | 17.3 |
| Off HP pair conduction at 0 dBm (%) | ≤ 5 | 0.27 | 0.16 | 0.13 | 0.10 | 0.16 |

### Quiescent state

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| HP pair quiescent current (mA) | 4 to 8 | 6.14 | 6.14 | 5.55 | 5.65 | 6.77 |
| LP pair quiescent current (mA) | ≤ 1 | 0.741 | 0.662 | 0.608 | 0.633 | 0.796 |
| VDD current in LP mode (mA) | ≥ 1.5 | 2.88 | 2.92 | 2.88 | 2.85 | 2.98 |
| VDD current when disabled (uA) | ≤ 100 | 50.0 | 50.1 | 50.0 | 50.0 | 50.1 |
| Capacitance on an HP tap (fF) | 440 to 540 | 492 | 493 | 496 | 496 | 491 |
| Capacitance on an LP tap (fF) | 110 to 190 | 148 | 148 | 149 | 149 | 147 |
| HP tank efficiency, devices on the tank (%) | | 77.8 | 77.7 | 78.0 | 77.9 | 77.7 |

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

At ss_cold_high, `stress` gives 1.455 V for the worst sg13_lv device
(row ≤ 1.6 V) and 3.430 V for the worst sg13_hv device (row ≤ 3.0 V).

## Misses

These cases miss a row that holds at every corner, or repeat a miss of the
locked corners. None is mended here.

- Off LP cascode over its rating at 1.65 V. `stress` at ss_cold_high gives
  3.43 V, as fast_cold gives 3.74 V. The drawn HP stage swings the outer
  taps further than the off LP stack can hold. This is the pending row
  `hv_stress`, and the failure notes give the analysis.
- HP output at 1.35 V and 85 C. At ss_bcs_hot the HP sweep tops out at
  9.15 dBm, so `hp_p1db` and every row read at 10 dBm output are not
  measured, as at slow_hot. ss_bcs_cold gives P1dB = 10.00 dBm, and
  ff_hot_low 10.41 dBm.
- HP drain efficiency at 10 dBm at 1.65 V. ss_cold_high gives 23.15% and
  ff_wcs_cold 22.44%, against 25%, as fast_cold gives 24.5%. With wcs
  capacitors the tank is tuned low and the HP taps show about 91 ohm.
  Total supply at 10 dBm is 87.9 and 90.1 mW there, over the 80 mW that
  the specification sets at typical only.

The LP misses of the first cut's crossings (LP short of 0 dBm at
ss_bcs_hot, and 52.5 mV of off HP gate swing at ff_hot_low) are gone with
the repaired LP stage. The stretch rows (`lp_de_m6dbm`, `cs_vds_peak`) are
unmet here as at the locked corners. The tap-resistance windows of the
transformer bench are held at typical only, because the capacitor corners
move the tank's resonance by about 4%, so their values above are not
misses.

`make crossings` exits 1 when a run gives no figures, after writing the
table. Today that is the HP sweep at ss_bcs_hot.
