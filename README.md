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

@RESULTS@

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `libpa` | `spice/libpa.spice` | Top level with pins VDD VDDPA VSS INP INN EN MODE IREF OUT, estimated wire loads |
| `libpa_driver` | `xschem/libpa_driver.sch` | 100 ohm rsil termination, an HP and an LP common-source section of sg13_hv_nmos with rsil loads |
| `libpa_core` | `xschem/libpa_core.sch` | HP pair, LP pair and bias; the block that will be drawn |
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

## Using it

The PDK must be installed under `PDK_ROOT` (default `/opt/pdk`), with xschem,
ngspice and `signoff` on the path. Two commands do everything from a fresh
clone:

```
make typical      # builds the netlists and prints every bench's figures at the typical corner
bash .ci/run      # installs what is missing, runs the tests and the whole sign-off (make check)
```

`make test` runs only the tests of the measurement scripts.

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
| `benches/` | One ngspice deck per bench, `libpa_bench.inc` (source, load, supplies), measurement scripts in Tcl |
| `tests/` | Tests of the measurement scripts; own inputs in `tests/cases/` |
| `signoff/` | `libpa.toml`, the copied limits, `pending` |
| `doc/` | Design review table, design failure notes |
