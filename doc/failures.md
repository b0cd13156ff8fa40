# Design failures

Each note gives what failed, why, and what was done about it. Figures name the
run that showed them.

## Rows out of reach

These binding rows are still unmet, and the notes below show them out of
reach with this driver and pair. Each table gathers the recorded attempts
in one place, with the figure and the run of each. The best figure is that
of the whole sign-off run on a fresh clone of bee4b6e.

### hp_p1db (HP P1dB at least 10 dBm, every corner)

Best figure: 9.30 dBm at slow_cold, and slow_hot tops out at 8.37 dBm with
+12 dBm available. Typical gives 11.17 dBm and fast_cold 11.67 dBm. The
model bench, whose levels settle, reads 9.29 dBm at slow_cold and 7.85 dBm
at slow_hot on its fine sweeps (`make model-corners`, recorded in "Model at
every corner").

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | CS 900 um and CG 1.3 mm, then CS 1.2 mm and CG 1.6 mm | slow_hot P1dB 4.85 and 3.99 dBm (top 6.28 and 5.92) against 6.09 dBm before | `hp_sweep` slow_hot, scratch copy of the schematic |
| 2 | CG gates driven in phase from the CS gate lines, or from the opposite input pin | slow_hot P1dB 3.07 to 6.17 dBm (top 4.0 to 6.70) | `hp_sweep` slow_hot, scratch copies |
| 3 | HP driver section doubled (720 um, 31 ohm loads) | slow_hot P1dB 5.23 dBm (top 6.12) | `hp_sweep` slow_hot, scratch copy |
| 4 | HP bias replica at 1/33 of the CS (in the design) | slow_hot P1dB 5.23 dBm (top 6.00), slow_cold 6.59 dBm | `hp_sweep`, scratch copy |
| bound | CG gates held by an ideal source at VDD + 0.3 V and VDD + 0.6 V | slow_hot top 8.79 and 9.68 dBm, P1dB 8.07 and 7.12 dBm | `hp_sweep` slow_hot, scratch copy |
| 5 | tank retuned to 115 and 120 ohm on the HP taps (C2 28 and 25.5 um, capacitor across the HP taps 21.2 and 22.1 um) | slow_cold P1dB 9.16 and 9.05 dBm (top 10.10 and 10.05), slow_hot top 8.50 and 8.48 dBm, typical 10.91 and 10.78 dBm | `hp_sweep` at slow_cold, slow_hot, fast_cold and typical on the extracted core, scratch worktree (`build/tank`) |

The sections "HP output power at 1.35 V, from the drain currents" and
"Schematic CG slower than its drawn fingers" give the analysis. At 1.35 V
the CG can only run at VDD less the CS drain at the current peak, and the
cascode node charge takes current every cycle. Even the ideal CG gate
drive of the bound leaves the 1 dB point below 10 dBm at slow_hot.

Attempt 5 asked whether a higher tap resistance gives more output for the
same peak current. On the extracted core it does not. At slow_cold and the
top drive, the fundamental across the LP taps rose 12% (3.02 to 3.38 V)
while the HP peak current fell from 26.0 to 24.7 mA, so the top output
stayed at 10.05 to 10.10 dBm for all three tanks. The gain at the lowest
level rose with the resistance (5.55 to 6.40 dB), which pulls the 1 dB
point earlier. The retune also put the off LP gate swing over its own
50 mV row at typical and fast_cold (up to 52.6 mV), took the off LP drain
to -0.341 V at slow_cold (120 ohm), and left the tank's own resistance and
efficiency windows. LP gained a little (18.7% at 0 dBm, ratio 2.50). The
tank is unchanged.

### hp_de_10dbm (HP drain efficiency at 10 dBm at least 25%, every corner)

Best figure: 24.2% at fast_cold, and slow_hot never reaches 10 dBm output.
The row also misses at 1.65 V with slow transistors at −20 C (22.57%) and
with fast transistors and wcs passives at −20 C (21.79%), both in `make
crossings` on a04a7d6 ("Crossings of the supply, temperature and process
ranges"), and fails with fast transistors at 1.65 V and 85 C (23.61%,
extracted core, `signoff sim signoff/libpa.toml hp_sweep --corner
fast_cold --at temp=85` on 725a3f5).

| Attempt | Change | DE at 10 dBm, fast_cold | Run |
|---|---|---|---|
| 1 | HP bias at 0.83 and 0.63 of the first cut (0.83 is in the design) | 24.2% and 24.4% | `hp_sweep` fast_cold, scratch copy |
| 2 | capacitor across the HP taps 19.6 and 20.2 um | 24.0% and 23.9% | `hp_sweep` fast_cold, scratch copy |
| 3 | CG gates held at 1.4 V; CS 450 um | 24.8% and 24.4% | `hp_sweep` fast_cold, scratch copy |
| 4 | drawn core with the HP CS at 400 um | 25.5%, but slow_cold then tops out at 9.81 dBm | `hp_sweep` fast_cold and slow_cold, scratch branch of the extracted core |
| 5 | tank retuned to 115 and 120 ohm on the HP taps (as attempt 5 of hp_p1db) | 24.52% and 24.47% | `hp_sweep` fast_cold on the extracted core, scratch worktree (`build/tank`) |

"HP drain efficiency at fast_cold" gives the power count. Attempt 4 meets
the row at fast_cold only by giving up 10 dBm at slow_cold.

### function_modes and the off-LP rows at slow_hot

`function_modes` misses by 0.14 dB at slow_cold and 2.02 dB at slow_hot
(the HP state at +8 dBm available), and `offlp_drain`, `offgate_hp_mode`
and `offpair_hp_mode` cannot be read at slow_hot, where the HP stage never
reaches 10 dBm output. All four are the HP output at 1.35 V of hp_p1db,
with the same attempts.

## Tank detuned at the capacitor corners

The `xfmr` bench at slow_cold and fast_cold gave 90.8 and 100.1 ohm on the HP
taps against the 95 to 100 ohm window of typical. The cap_cmim corners move
both tuning capacitors together by a few percent, and the tap resistance of a
doubly tuned transformer is steep in the capacitance. The window is held at
typical only (own rows `xfmr_r_hp` and `xfmr_r_lp`), while the efficiency rows
and the locked power rows are judged at every corner, so the effect on the
real figures stays visible.

## HP output power short of the 10 dBm compression point

The first cut gave P1dB = 7.9 dBm in `hp_sweep` at typical, at most 8.4 dBm
at +6 dBm available, and the HP CS drain fell to 0.15 V at 8 dBm. Copies of
the deck with extra columns split the compression at typical between the
driver and the pair. The driver was down 1.5 dB at P1dB, with its drain in
triode, and put only 0.49 V on the CS gates at the top drive. The pair
expands first and then runs out of room at the bottom of the swing. There
the sg13_hv CG dropped 0.70 V at about 33 mA, which left 0.13 V for the CS.
At 2.44 GHz the CG carries about half the current that its DC curves give
for the same terminal voltages. A lone CG driven with the circuit's own
waveforms showed the same.

| Attempt | Change | P1dB at typical | Run |
|---|---|---|---|
| 1 | CS 300 um per side | 7.8 dBm (top 9.3 dBm) | `hp_sweep` typical |
| 2 | CG 1.2 mm per side, tank not retuned | no gain in P1dB | `hp_sweep` typical |
| 3 | CS 500 um, HP driver 360 um at 10.8 mA with 62 ohm loads, 4 pF in and 6 pF out coupling, tank retuned | 9.40 dBm | `hp_sweep` typical |
| 4 | attempt 3 with the HP bias lowered to 5.1 mA | no 1 dB compression inside the staircase | `hp_sweep` typical |
| 5 | CS 600 um, 6 pF in and 8 pF out coupling, HP tap capacitance 0.42 pF | 9.47 dBm | `hp_sweep` typical |

Attempt 5 is in the design. In the whole sign-off run it gives 9.45 dBm at
typical and 12.36 dBm at fast_cold, while slow_cold and slow_hot stop at
7.65 and 6.09 dBm with +9 dBm available. Short runs with 85 mW and 95 mW of
supply topped out at 9.6 dBm at typical, so more driver current alone does
not close the gap. A wider CG in a retuned tank (1.6 mm) lost 1.65 dB of
gain. The row stays pending with these figures.

## HP output power at 1.35 V, from the drain currents

The attempts above were judged on P1dB at typical. This section counts the
attempts afresh, judged at slow_hot, where the stage tops out at 6.09 dBm.
`make probe CORNER=slow_hot` saves the P-side CS and CG drain currents of
the HP pair in a copy of the netlist. At the top drive both peak at 22 to
25 mA, the cascode node sits at 0.06 V at the peak (the CS deep in triode)
and the CG runs at VGS = 1.28 V with 0.77 V across it. The taps swing only
down to 0.83 V, so the stage is short of current, not of headroom. The CG
current lags the CS current by 29 degrees. That lag is the cascode node's
pole, the CG's transconductance against the node capacitance, which is
mostly the CG's own gate capacitance. A wider CG raises both.

Each attempt below ran `hp_sweep` at slow_hot on a scratch copy of the
netlist with the change, the currents probed as `make probe` does. Only
attempt 4 is in the design.

| Attempt | Change | slow_hot P1dB / top | What the currents showed |
|---|---|---|---|
| 1 | CS 900 um and CG 1.3 mm, then CS 1.2 mm and CG 1.6 mm | 4.85 / 6.28 dBm, 3.99 / 5.92 dBm | CG peak only 27 mA, lag 35 to 39 degrees, node charge up from 0.82 to 1.2 pC a cycle |
| 2 | CG gates driven in phase, each through 0.7, 2 or 10 pF from its own CS gate line | 3.07 to 5.37 / 4.0 to 5.9 dBm | the driver's swing on the CS gates fell from 0.42 to 0.25 to 0.29 V |
| 2b | CG gates driven from the opposite input pin, 1.5 pF with 0.5 pF to ground | 6.17 / 6.70 dBm | the driver lags the input by 60 degrees, so the CG gate led the CS gate by 85 degrees; at typical the top fell to 10.18 dBm |
| 3 | HP driver section doubled (720 um, 31 ohm loads) | 5.23 / 6.12 dBm | the CS gate swing stayed at 0.42 V, because the driver's own input swing fell from 0.62 to 0.53 V |
| 4 | HP bias replica at 1/33 of the CS instead of 1/40 (5.3 mA quiescent) | 5.23 / 6.00 dBm | typical P1dB 9.64 dBm (from 9.45), slow_cold 6.59, fast_cold 12.48 |

As an upper bound, the CG gates of both pairs were held by an ideal source
at VDD + 0.3 V and VDD + 0.6 V. At slow_hot the top rose to 8.79 and
9.68 dBm, but P1dB only to 8.07 and 7.12 dBm, because the gain at the
lowest level rose to 5.0 dB and the 1 dB point came earlier. Any real CG
gate drive gives less than this, and a stronger CS gate drive needs a
driver that the 80 mW supply row at typical cannot pay for. So we find
HP P1dB at 1.35 V out of reach with this driver and pair, on the
schematic.

The drawn core changed the figures (see "Schematic CG slower than its drawn
fingers" below). On the extracted core, with the sweep taken to +12 dBm
available, `hp_sweep` gives P1dB = 9.52 dBm at slow_cold, and slow_hot tops
out at 8.57 dBm, against 12.51 dBm at typical and 14.13 dBm at fast_cold
(`signoff sim signoff/libpa.toml hp_sweep --corner CORNER`, one run each).
With the HP cascode gate limit (see "Off LP cascode over its rating on the
extracted core") the whole `signoff run` gives 9.30 dBm at slow_cold and a
top of 8.37 dBm at slow_hot, against 11.17 dBm at typical and 11.67 dBm
at fast_cold. The row stays pending with those figures, and with it the HP
rows read at 10 dBm at slow_hot and the HP state of `function_modes`
there.

## HP drain efficiency at fast_cold

`hp_sweep` at fast_cold gives 24.0% at 10 dBm against 25%. A power count
from the probed currents at 10 dBm (scratch copy, fast_cold) gives 42.0 mW
into VDDPA. The HP pair dissipates 23.3 mW (CG 13.0, CS 10.4), and of the
15.6 mW of RF that leaves it, 10.2 mW reaches the load. The transformer
alone passes 77.8% and, with the devices on its taps, 72.5% in the
`quiescent` bench. The cascode node charge is about 8.6 mW of the pair's
share.

| Attempt | Change | DE at 10 dBm, fast_cold | Run |
|---|---|---|---|
| 1 | HP bias at 0.83 and 0.63 of the first cut | 24.2% and 24.4% (at 0.63 the typical staircase never compresses by 1 dB) | `hp_sweep` fast_cold, scratch copy |
| 2 | capacitor across the HP taps 19.6 and 20.2 um instead of 19.15 um, for the bcs capacitors | 24.0% and 23.9% | `hp_sweep` fast_cold, scratch copy |
| 3 | CG gates held at 1.4 V, to cut the node swing; CS 450 um | 24.8% (P1dB down to 10.84 dBm); 24.4% | `hp_sweep` fast_cold, scratch copy |
| 4 | drawn core, HP CS 400 um instead of 600 um | 25.5% on the extracted core, but slow_cold then tops out at 9.81 dBm, so neither 10 dBm row can be read there | `hp_sweep` fast_cold and slow_cold, scratch branch of the extracted core |

The bias of attempt 1 at 0.83 is in the design. On the extracted core the
design gave 24.5% at fast_cold (`signoff sim signoff/libpa.toml hp_sweep
--corner fast_cold`), and with the HP cascode gate limit it gives 24.2%
(the whole `signoff run`). Attempt 4 meets the row at fast_cold, but it loses
10 dBm at slow_cold, where the 600 um CS gives 26.3% and lets the second
harmonic be read over the mismatch set. We keep 600 um, and the row stays
pending.

## Staircase too short for the compression point

With the HP stage of attempt 5, P1dB at typical falls at about +5 dBm
available, but the staircases stopped at +6 dBm, so they did not reach
3 dB past compression. Every staircase now runs from -21 to +9 dBm
available, and the stress bench goes up to +9 dBm in each mode.

## LP CS gate over its rating after a mode change

With the drive raised to +9 dBm, `stress` at fast_cold gave 1.637 V across
gate and drain of an LP CS, against 1.6 V, 37 ns after the HP to LP edge.
The LP gate line was still charging when the LP driver section turned on.
Its drain step pushed about 1 pC through the 1.5 pF coupling capacitor into
the line, which stalled near 0 V, and the full driver swing then took the
gate to -0.68 V while the CS drain sat at 1.1 V. The output coupling is now
0.75 pF, which halves that charge, and the input coupling of the LP section
went from 1 to 1.5 pF to win back the gain. `stress` at fast_cold now gives
1.30 V for the worst sg13_lv device.

## False operating point in the quiescent bench

The first `quiescent` bench switched one copy of the amplifier from HP to LP
by `alter` on its MODE source between AC analyses. At typical the new
operating point had an LP tap at -1.5 V and the supply sinking 126 mA, which
gave 20.8 ohm on the LP taps. Newton had started from the HP solution and
settled on a false one. Each state then got its own copy with fixed
sources, but an operating point searched from the last state of the
transient still once put an HP tap at 93 V. The bench now runs its AC
analyses before the transient, from a fresh operating point, and stops with
an error when any tap of the loaded copies sits more than 50 mV from its
supply.

## Off-state supply current above its goal

`quiescent` gave 154 uA from VDD when disabled at typical, the 50 uA
reference included, against the 100 uA goal of the own row `iq_off`. The
two NMOS feeds of the HP and LP groups were still mirroring the reference
and sinking 50 uA each through their pull-ups. An sg13_hv NMOS (MDREF) now
sinks IREF when EN is low, so the mirror gates fall and the feeds stop. The
same bench then gives 50 uA at every corner.

## LP bias line late at the slow corners

`quiescent` read 0.022 mA (slow_cold) and 0.060 mA (slow_hot) for the LP pair
against 0.48 mA at typical, and `lp_sweep` at slow_cold stopped at -0.3 dBm
output. The DC bias was right (an operating point of the bias alone gives
0.43 to 0.53 mA at every corner). The line was late. It holds about 4 to
5 pF, and it was charged only by what the 50 uA feed left over after a fixed
25 uA level-shift sink, with the feed device in triode at 1.35 V. The bench
read it 150 ns after the MODE edge, before it had settled. The fixed sinks
of the LP and HP lines are now diode-connected copies of their replicas,
which take almost nothing while a line is low, and the HP pull-downs are
wider. After the change the LP pair reads 0.43 to 0.60 mA over the corners
and `sequence` settles in 319 ns at slow_cold instead of 454 ns.

## Measurement read with too few digits

The sequence measurement first saw a time step that was not uniform, because
`wrdata` printed the time column to six digits and neighbouring samples
collapsed onto one value. Every deck now sets `option numdgt=12` before
writing its table.

## Schematic CG slower than its drawn fingers

Once the core was drawn, `hp_sweep` at typical gave P1dB = 12.3 dBm on the
extracted core against 9.7 dBm on the schematic, with the same driver and
bench. Removing every extracted capacitor moved it to 12.7 dBm, so the
wiring was not the cause. A small transient of one cascode (scratch deck,
tt) traced it to the sg13_hv CG. The schematic gives it as one instance,
w = 800 um with ng = 26, and the extraction as 26 instances of one
30.77 um finger. Both carry the same DC current (48.5 mA at VGS = 1.3 V),
but the kit's model gives the single instance a gate resistance of 39 ohm,
where the 26 fingers in parallel give 5.6 ohm. Against the CG's 1.07 pF
that is 0.64 rad at 2.44 GHz, so the schematic CG gate is not bypassed at
the carrier. This explains most of the CG current lag of the first cut.
The LV CS shows no such difference.

Every locked row runs on the extracted core, so the schematic figures of
the HP stage are pessimistic and are used only for scratch comparisons.

## Off LP cascode over its rating on the extracted core

The extracted HP stage saturates near 14.2 dBm at fast_cold instead of
12.8 dBm. With +9 dBm available the outer taps then swing from -0.84 to
4.56 V, and `stress` at fast_cold gave 3.675 V across drain and source of
the off LP CG, against 3.0 V (3.74 V once the staircase reached +12 dBm).
The off LP stack cannot hold that swing whatever its bias, because its
cascode node follows the CG gate less a threshold (about 1.0 V), and the
sg13_lv CS under it is rated at 1.6 V, so the stack holds at most about
4.6 V in all. The HP swing itself has to be held down at 1.65 V, and the
HP CG gate sets it, since the peak current of the stage comes from the CG's
VGS with the CS in triode.

| Attempt | Change | Result at fast_cold, top drive | Run |
|---|---|---|---|
| 1 | HP CG gates held at 1.35 V by an ideal source | off LP drain -0.56 to 4.00 V (CG about 3.0 V) | `hp_sweep` fast_cold, scratch copy of the extracted core |
| 2 | HP CG gates held at 1.25 V by an ideal source | off LP drain -0.28 to 3.61 V (CG about 2.6 V), P1dB 11.6 dBm | `hp_sweep` fast_cold, scratch copy of the extracted core |
| 3 | Two diode-connected devices in series on the HP CG gate line, from VDD through 10 or 20 kOhm (HV and HV, HV and LV, three LV) | the stack gives 1.26 to 1.63 V at fast_cold but also 1.24 to 1.35 V at slow_hot, because cold raises its thresholds as much as the fast process lowers them | DC operating point of the stacks alone, every corner |
| 4 | A PMOS copy of three reference units (150 uA) into a 9.4 kOhm rppd, the CG gate line at I*R | 1.27 V at 1.65 V, but the PMOS needs about 0.1 V of headroom, so the line sits at 1.25 V at 1.35 V (ss, wcs, -20 C) and at 1.33 V at 1.5 V (tt), 100 and 170 mV under VDD | DC sweep of the generator alone over VDD at four corners |
| 5 | Feed-forward limit: the current of a 31 kOhm rppd from VDD, less one 25 uA reference unit, mirrored 16 times into a 3.9 kOhm rppd from VDD to the CG gate line | line at 1.30 V, off LP CG 3.07 V | `stress` fast_cold, scratch copy of the extracted core |
| 6 | As 5 with a 30 kOhm sense resistor and 4.2 kOhm to VDD | off LP CG 2.864 V, P1dB 11.81 dBm; typical P1dB 11.32 dBm and drain efficiency at 10 dBm 25.54% | `stress` and `hp_sweep`, scratch copy of the extracted core |

Attempt 6 is built (CGH in the bias, see the design review, finding L1).
Below its knee the mirror carries nothing and the line sits at VDD, less
the drop of its enable switch, so the 1.35 V corners keep nearly their
whole CG drive. The whole `signoff run` of the design gives 2.83 V in
`stress` at fast_cold. It also gives HP P1dB of 11.17 dBm at typical and
9.30 dBm at slow_cold, against 12.51 and 9.52 dBm with the CG gates at
VDD. The limit is made from the reference current, an rppd and a
threshold, so it moves with the resistor corner and the process. Its weak
cases are listed in the design review and in `doc/crossings.md`.

## Off LP CG at its rating on the disable edge

The first form of the HP cascode gate limit let CGH return to VDD when
disabled. Once `stress` also enabled HP and disabled it again at +12 dBm
available, the whole `signoff run` of that form gave 3.004 V on the off LP
CG at fast_cold, 16 ns after EN fell (2.87 V before the edges were added).
The bias released CGH toward VDD through RGX while the HP stage was still
driven. Now MGE, the enable switch, feeds RGX as well as the sense
resistor, and MGP holds CGH at 0 V when disabled, so the CG gates come up
from below after an enable and go down at once on a disable.

## Off HP gate swing over its own limit after the bias grew

The first drawing of the HP cascode gate limit added 60 um to the width of
the bias. The LP gate rails ran from the left end of the bias to the LP
pair, so each gained about 8 fF. `lp_sweep` at slow_hot then needed more
drive for 0 dBm (0.2 dB less LP gain) and read 52.7 mV of off HP gate
swing against the own row's 50 mV (49.4 mV before), in the first whole
`signoff run` of the change. Tying CGH to VDD in a copy of that extraction
gave 52.8 mV, which ruled out the limit itself. The LP gate lines now drop
to their rails at the LP end of the bias, which leaves 33 and 37 fF on the
two lines where there were 67 and 80 fF before the change.

## Tank tuned for the extracted taps

The extraction adds 16 fF on each HP tap and 24 fF on each LP tap, and the
devices' new finger counts add more, so `quiescent` at typical read
95.6 - j15.8 ohm on the HP taps and 370 - j44 ohm on the LP taps. The
capacitor across the HP taps went from 19.15 um to 17.6 um, which gives
98.1 - j3.6 ohm and 379 + j0 ohm with 77.9% and 78.1% transformer
efficiency (`quiescent` at typical, extracted).

## LP bias above its limit on the extracted core

With the LP pair widened to 110 um and drawn in 13.75 um fingers, the
extracted LP pair idled at 0.975 mA at typical, close to the 1 mA own row
`iq_lp`, because the replica had been sized against 2.5 um fingers. The LP
gate replica went from 7.5 to 12 um, which gives 0.84 mA at fast_cold
(`quiescent`, extracted).

## LP short of 0 dBm at slow_hot

`lp_sweep` at slow_hot topped out at -1.8 dBm with +9 dBm available. The
LP CS gate swung 0.10 to 0.98 V, the cascode node fell to 0.15 V at the
current peak and the pair peaked at 5.0 mA a side, about 40% less current
a volt of drive than at typical. The LP driver drain was limited by the RC
rise of its 450 ohm load and its gain fell from 1.45 to 0.73 at the top.

| Attempt | Change | Output at +6 / +8 dBm available, slow_hot |
|---|---|---|
| 1 | CG 400 um | -2.56 / -1.74 dBm |
| 2 | CS 100 um with its bias unchanged | -0.60 / -0.07 dBm, but the LP pair idles at 0.93 mA and the off HP gate swings 61 mV |
| 3 | CS 100 or 150 um at the same idle current | -1.83 / -1.11 and -2.28 / -1.39 dBm |
| 4 | CS 110 um, CG 250 um, 19 kOhm level shift, 310 ohm driver loads, 1.2 pF coupling | +0.23 / +1.00 dBm and 1.14 dB of margin for the LP state of `sequence` at slow_hot, but HP efficiency at 10 dBm fell to 23.99% at typical, because the off LP CG moves its node charge every cycle in HP mode |
| 5 | attempt 4 with the CG back at 200 um | -0.37 / +0.36 dBm |

Attempt 5 is in the design. Every figure here is from `lp_sweep` on the
schematic. On the extracted core `lp_sweep` at slow_hot gives 18.6% at
0 dBm, with the off HP gate swing at 49.4 mV against its 50 mV own row,
and the LP state of `sequence` at slow_hot has 0.32 dB of margin against
our goal of 1 dB. Since the LP gate lines drop to their rails at the LP
end of the bias, the whole `signoff run` gives 40.7 mV and 0.86 dB there. That goal stays listed as unmet, since the wider LP CG
that meets it breaks HP drain efficiency at typical.

## Staircase levels shorter than the bias settling

The first model bench fitted a coarse staircase (2 dB steps, 24 periods a
level) and compared it with a fine one (0.5 dB steps). In LP mode the two
disagreed by 0.31 dB on P1dB, and at the same drive the coarse sweep read
up to 0.5 dB less output than the 1 dB staircase of `lp_sweep`. The stage
was not settled. After a drive step the output settles with the gate
lines through their rppd feeds, with a time constant of about 17 periods
(7 ns) in LP mode, where the first step is large, and about 120 periods
(50 ns) in HP mode, where it is a tenth of that size.

Two single-level runs at typical on the extracted core, held for 1000
periods after a start at -21 dBm (`build/model_dev/settle_lp` and
`settle_hp`, raw ngspice with the model bench's circuit), give the settled
figures:

| Mode, drive | Settled output / DE | Staircase of the locked sweeps |
|---|---|---|
| LP, +5 dBm available | 2.52 dBm / 23.9% | 1.87 dBm / 22.2% (`lp_sweep`) |
| HP, +7 dBm available | 11.37 dBm / 28.5% | 11.23 dBm / 28.2% (`hp_sweep`) |

So, on the design before the CGH limiter, the 24-period staircases of
`hp_sweep`, `lp_sweep` and `backoff` read the output low at a given drive,
by about 0.65 dB in LP mode and 0.14 dB in HP mode near compression. Drain
efficiency at a given output moves much less. Interpolated at 2.52 dBm,
`lp_sweep` gives 24.1% against the settled 23.9%, so the LP efficiency rows
read about 0.2 points high, against margins of 1.2 points or more. We keep
the staircases as they are, since settled levels (about 128 periods
instead of 24) would cost about five times their CPU, by our estimate.

With the limiter, the HP staircase reads high where the limiter acts
(typical and fast_cold). After a step of drive near compression the limiter
lowers CGH and the settled output falls with it, but `hp_sweep` reads each
level before it has fallen. At typical it gives HP P1dB = 12.01 dBm
against 11.43 dBm from the model bench's transistor sweep, whose levels
settle (CI run of d705264). At fast_cold it gives 11.92 dBm, while the
settled output of the `steps` record is 11.43 dBm at +8 dBm available and
11.28 dBm at +12 dBm (`doc/limiter_steps.md`).

A rate-matched pair of sweeps (2 dB per 64 periods against 0.5 dB per 16)
still left the LP levels of the fine sweep 0.3 to 0.5 dB below the coarse
ones, because the lag of a staircase depends on its step as well as on its
rate. The model bench now holds every large-signal level long enough to
settle (96 periods after a 3 dB step, 40 after a 0.5 dB step, 128 after
the jump into the fine window), so the model is the stage's steady
response to a carrier and the comparison no longer depends on the
staircase. With levels of 128 and 48 periods, the LP levels read within
0.02 dB of their value 32 periods earlier, and the model's P1dB agreed
with the fine sweep to 0.08 dB (`signoff sim signoff/libpa.toml model
--corner typical`, scratch run `build/model_dev/run3`).

## Off LP cascode held by the CGH limiter

The knee of the HP cascode gate line (CGH) came from the reference current
through an rppd, so it moved with the resistor corner, the process and
mismatch, and the off LP cascode passed its 3.0 V rating at legal cases
(design review, E2). The limiter in `libpa_bias` now senses the peaks of
the LP taps through MIM dividers and npn13G2 followers, compares them with
a replica of the off LP cascode node (MRP) plus an offset from an npn13G2
VBE and a PTAT drop, and sinks CGH through MGX when the peak passes it.
The knee stays as a feed-forward limit ahead of it, made from the PTAT
current instead of the reference. Each attempt below was a scratch run of
`signoff sim signoff/libpa.toml BENCH --corner CORNER` on the extracted
core unless it says otherwise.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | Limiter alone, the knee removed: CGH fed from VDD through RGX and sunk by the comparator | off LP CG 3.427 V at the step from +6 to +9 dBm available, which comes in 0.2 ns; the loop cannot pull the 21.6 pF of CG gates and bypass down before the peak | `stress` fast_cold, before the limiter was drawn |
| 2 | A larger current ratio from the comparator into CGH | CGH rang at about 28 MHz after the drive steps; the sink is now MND 4 um into MGX 100 um (25:1) | `limiter` bench at fast_cold, before the limiter was drawn |
| 3 | Comparator load MNA/MNC 4/2 um | at slow_cold the tail ran out of headroom and CGH fell to 0.59 V with the limiter still off; the load is now 32/1 um | DC operating point of the bias at slow_cold, schematic |
| 4 | Tap sense plates CSP1/CSP2 5.3 and 10.4 um | the plates on the LP taps moved the HP tap reactance to -12.6 ohm; the plates are now 3.5 and 6.4 um and the capacitor across the HP taps 16.7 um | `quiescent` typical |
| 5 | Knee and offset mirrors at 8/2 um PTAT units | over ten mismatch samples the trip ran from 2.88 to 3.06 V and the knee put CGH between 1.09 and 1.35 V; the units are now 8/4 um, MGD/MGO at 2 um length and MGS in four fingers | `limiter` fast_cold, ten samples |
| 6 | Start-up device gated from PTB | the PTAT cell rested at a few nA at fast_cold, so the bias never steered (`core_steering` at -27.8 dB); the start-up now senses the PTAT current (MSP, MSD, MSK) | `quiescent` fast_cold |
| 7 | PTAT cell of one npn13G2 against eight | the kit gives each npn13G2 an area mismatch of 10% (one sigma), which gave the PTAT current about 5% sigma; over the ten samples the knee put CGH between 1.107 and 1.428 V at fast_cold, and at slow_cold one sample of `h2` had CGH 42 mV under VDD (1.308 V) and topped out at 9.60 dBm. The cell is now four units against 32 in a common centroid: CGH 1.190 to 1.361 V, trip 2.705 to 2.768 V | `limiter` fast_cold over ten samples in the whole sign-off run of a clean clone of e9c08a3, and the same bench at a04a7d6; `h2` slow_cold sample 1 rerun with CGH saved |

`make stress-mismatch` on 167acc9 (`doc/stress_mismatch.md`; 167acc9 is a
commit with the circuits, layout and benches of 6f23097 that is not in
main's history) gives 2.809 V without mismatch and 2.464 to 2.959 V over
the ten samples. The budget over the limiter's mismatch is 3.0 V (Libpa
architecture, "Budgets", the row of the worst sg13_hv voltage at fast_cold),
and every sample meets it, sample 7 with 41 mV to spare; the 2.85 V budget
is that of fast_cold at 50 ohm without mismatch, which the run without
mismatch meets at 2.809 V. Samples 1, 2, 3 and 7 pass 2.85 V (2.857,
2.855, 2.872 and 2.959 V). Four stress runs at a time ran out of memory
(each holds about 8 GB by its end), so samples 1, 2 and 5 were run again
in their folders, as the record says. The peaks come between 84 and
105 ns, at the two top drive levels and the HP to LP edge after them;
samples 1, 2 and 3 peak at 90.3 ns, in the first carrier periods after
the drive steps to the top level in 0.2 ns, which the loop cannot follow
(attempt 1). So the level that CGH holds there sets the peak, and in the
samples read it is the knee's: from the raw files of samples 9, 8 and 5,
CGH sits at 1.188, 1.214 and 1.225 V from 80 to 90 ns, does not fall
after the step, and the peaks are 2.578, 2.673 and 2.742 V, about 4.4 V
of peak per volt of CGH. The raw files of the other samples were not
kept, so their CGH was not read. The trip itself spreads only from 2.705
to 2.772 V (`limiter_trip`). A knee with less spread over mismatch (or
lower at 1.65 V, where HP P1dB has 1.9 dB of margin at fast_cold) would
give more margin; it is not built.

The knee is needed because the limiter is a feedback loop through the
stage's envelope: attempt 1 shows that it cannot catch a drive step of
0.2 ns alone. With the knee on the PTAT current, CGH sits at 1.26 V at
fast_cold with no drive and at VDD at 1.35 V.

The step responses of the loop (`doc/limiter_steps.md`) could not be
recorded at first: the one `steps` run of seven states of 520 ns took over
two hours of CPU on the extracted core with the limiter, and no run
ended: one was stopped after 100 minutes on a04a7d6 beside the whole
sign-off run, one after 112 minutes beside the other records, and a third,
beside a whole CI run, had not ended after 140 CPU-minutes when the
machine was shut down. Cause: the run was serial, and the core
had about doubled. Fix: one step a run, each run holding the state before
the step for 520 ns from power-up and the state after it for 520 ns, six
runs side by side. `make steps` on 1403cd8 ran them in 42 to 47 minutes
each at fast_cold: the drive step to +12 dBm lowers CGH from 1.202 to
1.168 V in 6.8 ns, disabled to HP settles in 305.5 ns and LP to HP in
218.4 ns, and the largest ringing is 16.5 mV, within the 500 ns of the
settling row.

### vswr_hv (off LP cascode into a 2:1 VSWR load at 45 degrees, fast_cold)

Best figure: 3.384 V, against 3.0 V. The peak comes at 14.9 ns, while
the drive rises from nothing to +12 dBm available in 20 ns at the start of
the `vswr` bench; at 50 ohm `stress` gives 2.82 V over its whole run,
whose drive rises in 0.2 ns steps from a settled level. As the
tap peaks approach the threshold, the comparator's tail LT rises by about
0.4 V and the gate capacitance of the pair kicks the reference LHM up by
about 0.1 V; LHM's npn13G2 follower only pulls up, so the trip comes about
15 ns late, within the onset.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 0 | The knee alone (before the limiter) | 3.757 V | `make vswr`, recorded in `doc/load_mismatch.md` at e52e9cd |
| 1 | The limiter as first drawn | 3.536 V | `vswr` fast_cold at 92ff606 |
| 2 | LF and LG bypassed by 14 um plates | 3.537 V | `vswr` fast_cold at c0ebc8d |
| 3 | LH and LHM kept off neighbouring tracks | 3.547 V | `vswr` fast_cold at dcfe350 |
| 4 | LH hold plate 7 um for a faster release, 18 um more plate on LHM | 3.467 V | `vswr` fast_cold at 4fa682f |
| 5 | Comparator pair 40/0.5 um in place of 100/1 um, a fifth of the gate capacitance | 3.384 V | `vswr` fast_cold at e9c08a3 |

With the PTAT array of 36 units (attempt 7 above) the CI run of 2ecf225
gives 3.402 V, and `make vswr` on 167acc9, with the same circuits, gives
3.268 V at 0 degrees, 3.090 V at 90 and 2.887 V at 315, each at the
drive onset, against 3.546 V and 3.536 V at 0 and 90 with the knee alone,
and at most 2.70 V at the other four phases (`doc/load_mismatch.md`). The row
stays in `signoff/pending` with its best figure. A reference that
can sink as well as source (a push-pull follower on LHM), or a drive that
rises no faster than the limiter can follow, are the ways left open.

## CI over its 30-minute aim

Cause: the CGH limiter about doubled the extracted core (397 devices and
1034 wiring capacitors, against 252 and 481; 83 npn13G2, 42 of them
shorted dummies around the PTAT array and the limiter's followers), so
every bench takes about twice its CPU, and CI gained the `stress` bench at
slow_cold, the `vswr` bench and ten `limiter` samples. Before the limiter
the whole CI took 152 CPU-minutes and 23.6 minutes on 8 cores. In the
`.ci/run` of b803ebc (3748 s) the runs of the spec check, summed from
their folders' file times, took about 398 CPU-minutes: `sequence` 99 at
four corners, `h2` 64 over ten samples, `stress` 50 at two corners,
`hp_sweep` 46, `limiter` 42 over ten samples, `lp_sweep` 39, `quiescent`
19, `model` 17, `vswr` 15 and `backoff` 7. The CI run on landing 6f23097
took 3281 s, and `.ci/run` on fresh clones of d705264 and 9d00167,
alone on the machine, 3939 s and 3794 s (the spec check 3511 s and
3340 s).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | `sequence` at reltol = 3e-4 in place of 1e-4 (kept) | levels at typical moved by 0.02 dB, settling by 1 ns; about a quarter of that bench's time saved | `sequence` typical, before the limiter |
| 2 | ngspice's KLU solver in place of Sparse (dropped) | the same figures in about 0.55 of the time, but five of the eight `vswr` runs and the core bench's operating point stopped at their first step (timestep too small) once the PTAT array had 36 units | `hp_sweep` and `quiescent` typical, `make vswr` and the core check at a04a7d6 |
| 3 | The 42 shorted dummy npn13G2 taken out of a copy of the extracted netlist (a measurement, not a change of the design) | `quiescent` at typical in 189 s against 209 s with the same figures; with the dummies that run prints a NaN from the self-heating model and singular-matrix warnings with gmin stepping, and without them neither. The same NaN message is in 33 of the 49 run logs of that CI run and the singular-matrix warning in 10 (not traced to the dummies run by run) | copy of the `quiescent` typical run folder of the `.ci/run` of b803ebc, one thread each |

Halving the CPU needs a smaller core or shorter benches. The PTAT array
cannot use fewer, larger npn13G2: the kit gives every npn13G2 the same
10% area mismatch whatever its emitter count, so four units against 32
is what holds the knee and the trip (attempt 7 of the limiter, above). The
row `ci_time` stays in `signoff/pending`.

## Documents that overstated the HP stage

Four statements in the README, the datasheet, the pending list and these
notes said more than the design does. The datasheet gave the drive for
10 dBm in HP mode from the plotted runs of 138c159, made before the CGH
limiter (+3.6 dBm; the present `hp_sweep` at typical gives about
+2.6 dBm). These notes called the HP staircase pessimistic, which held
only before the limiter ("Staircase levels shorter than the bias
settling"). The H2 row gave only the extracted core, while the
specification names the schematic, on which no sample reaches 10 dBm at
slow_cold. The HP efficiency misses named fast_cold alone, while `make
crossings` also missed at 1.65 V with slow transistors and with wcs
passives, and a run with fast transistors at 1.65 V and 85 C fails too.
Cause: figures of earlier design states and of one view or corner were
kept after the design, the view or the corner had changed. Fix: each
statement now gives the present figure, the view and the run that made it.
