# Crossings of the supply, temperature and process ranges

The four locked corners pair the slow process with low supply and the fast
process with high supply and cold, each with its own resistor and capacitor
corner. The ranges allow other pairings, so before the corners count as
closed we run each block's shortest bench once at the crossings below. They
run outside CI, by `make crossings`, which writes every figure into
`build/crossings/table.txt`. Every figure here is from the schematic
netlists, since no block is drawn yet.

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

The run was made on commit f16ebfd. Its circuits are those of cbcdb48, the
first cut with the HP stage of attempt 5 in the design failure notes and
the 30 um CG bypass plates. The HP pair is being resized, so the HP figures
below belong to the first-cut HP stage. The run took 367 s with two
simulations at a time.

## Results

A dash means that the sweep's measurement stopped because the output never
reached the level at which the row is read. The top output of the sweep,
with +9 dBm available, is given in its place. A row that the specification
or our own list sets at one corner is marked so, and its figure at a
crossing is for information.

### Power sweeps, HP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| P1dB (dBm) | ≥ 10 | – (top 8.22) | 11.20 | – (top 7.82) | – (top 6.34) | 12.17 |
| Drain efficiency at 10 dBm (%) | ≥ 25 | – | **23.05** | – | – | **22.49** |
| Total supply at 10 dBm (mW) | ≤ 80, typical | – | 82.87 | – | – | 84.28 |
| Lowest off-LP drain at 10 dBm (V) | ≥ −0.3 | – | 0.148 | – | – | 0.133 |
| Off LP gate swing at 10 dBm (mV) | ≤ 50 | – | 17.4 | – | – | 21.5 |
| Off LP pair conduction at 10 dBm (%) | ≤ 5 | – | 0.027 | – | – | 0.023 |
| HP CS drain at P1dB (V) | ≥ 0.2, slow_cold, stretch | – | 0.079 | – | – | 0.116 |

### Power sweeps, LP mode

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| Drain efficiency at 0 dBm (%) | ≥ 15 | 19.68 | 15.58 | 19.02 | – (top −1.66) | 15.68 |
| Drain efficiency at −6 dBm (%) | ≥ 10, typical, stretch | 9.19 | 7.41 | 9.33 | – | 7.40 |
| Off HP gate swing at 0 dBm (mV) | ≤ 50 | **52.5** | 22.4 | 29.0 | – | 20.2 |
| Off HP pair conduction at 0 dBm (%) | ≤ 5 | 0.076 | 0.093 | 0.087 | – | 0.088 |

### Quiescent state

| Figure | Row | ff_hot_low | ss_cold_high | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| HP pair quiescent current (mA) | 4 to 8 | 6.44 | 6.14 | 5.31 | 5.63 | 6.90 |
| LP pair quiescent current (mA) | ≤ 1 | 0.562 | 0.512 | 0.447 | 0.479 | 0.590 |
| VDD current in LP mode (mA) | ≥ 1.5 | 2.71 | 2.76 | 2.72 | 2.69 | 2.81 |
| VDD current in HP mode (mA) | | 22.5 | 22.8 | 22.7 | 22.3 | 23.0 |
| VDD current when disabled (uA) | ≤ 100 | 50.0 | 50.1 | 50.0 | 50.0 | 50.1 |
| Capacitance on an HP tap (fF) | 370 to 470 | 425 | 423 | 415 | 405 | 443 |
| Capacitance on an LP tap (fF) | 80 to 160 | 120 | 120 | 120 | 120 | 120 |
| HP tap resistance, devices on the tank (ohm) | | 93.3 | 85.3 | 93.4 | 92.7 | 85.1 |
| LP tap resistance, devices on the tank (ohm) | | 354.9 | 332.3 | 353.4 | 352.9 | 332.7 |

Every copy in the quiescent bench passed its operating-point check at every
crossing.

### Transformer and stress

The transformer bench sees only the capacitor corner, so the three bcs
crossings agree within 0.01 ohm, and so do the two wcs crossings.

| Figure | Row | bcs (ff_hot_low, ss_bcs_cold, ss_bcs_hot) | wcs (ss_cold_high, ff_wcs_cold) |
|---|---|---|---|
| HP tap resistance (ohm) | 95 to 100, typical | 100.35 | 91.17 |
| LP tap resistance (ohm) | 370 to 400, typical | 381.3 | 347.1 |
| Transformer efficiency, HP (%) | ≥ 75 | 77.83 | 77.77 |
| Transformer efficiency, LP (%) | ≥ 76 | 78.26 | 77.21 |
| Known answer (%) | 76.6 to 77.1 | 76.88 | 76.88 |

At ss_cold_high, `stress` gives 1.248 V for the worst sg13_lv device
(row ≤ 1.6 V) and 2.470 V for the worst sg13_hv device (row ≤ 3.0 V). The
design review expected the off LP CG near 2.8 to 3.1 V here, with its
cascode node near 0.7 V, but no sg13_hv device comes above 2.47 V.

## Misses

These cases miss a row that holds at every corner. None is mended here,
and none is kept as a row yet.

- HP output at 1.35 V. At ff_hot_low, ss_bcs_cold and ss_bcs_hot the HP
  sweep tops out at 8.22, 7.82 and 6.34 dBm, so `hp_p1db` and every row read
  at 10 dBm output (`hp_de_10dbm`, `offlp_drain`, `offgate_hp_mode`,
  `offpair_hp_mode`) are not measured. This is the shortfall already seen
  at slow_cold and slow_hot. Note that the fast process does not make up for
  low supply and heat.
- HP drain efficiency at 10 dBm at 1.65 V. ss_cold_high gives 23.05% and
  ff_wcs_cold 22.49%, against 25%. ff_wcs_cold differs from fast_cold
  (24.05%) only in its resistor and capacitor corners. With wcs capacitors
  the tank is tuned low, and the HP taps show 85 ohm with the devices on
  them against 93 to 95 ohm with bcs. Total supply power at 10 dBm is 82.9
  and 84.3 mW there, over the 80 mW that the specification sets at typical.
- LP output at ss_bcs_hot. The LP sweep tops out at −1.66 dBm, so
  `lp_de_0dbm`, `offgate_lp_mode` and `offpair_lp_mode` are not measured.
  slow_hot shows the same (−1.80 dBm), and its cause is not yet known.
- Off HP gate swing in LP mode at ff_hot_low, 52.5 mV against 50 mV
  (`offgate_lp_mode`). The row is met at typical, slow_cold and fast_cold
  (18.5 to 33.4 mV), and slow_hot never reaches 0 dBm. At this crossing
  the LP stage has little gain. It reaches 0 dBm only at +8.6 dBm available
  (+4.0 dBm at typical, +6.1 dBm at slow_cold) and tops out at +0.16 dBm,
  so the off HP gates see the feed-through of a drive 4.6 dB above typical.
  That is the likely cause, but it has not been checked further. The same
  run leaves `lp_de_0dbm` only 0.16 dB of output to spare.

The stretch rows (`lp_de_m6dbm`, `cs_vds_peak`) are unmet here as at the
locked corners. The tap-resistance windows of the transformer bench are
held at typical only, because the capacitor corners move the tank's
resonance by about 4%, so their values above are not misses.

`make crossings` exits 1 when a run gives no figures, after writing the
table. Today that is the four sweeps named above.
