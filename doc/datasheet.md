# Libpa datasheet

Libpa is a 2.4 GHz power amplifier on IHP SG13G2 for the transmitter of a
wearable medical radio. It has a high-power (HP) mode for outputs up to
about 10 dBm and a low-power (LP) mode that keeps the drain efficiency up at
0 dBm, where it must reach at least twice the HP mode's. A differential
driver takes the input from a 100 ohm source and a transformer delivers the
output to a single-ended 50 ohm load.

The two modes share one output transformer, and no switch sits in the RF
path. The HP cascode pair drives the inner taps of the two-segment primary
(about 100 ohm differential), and the LP pair drives the outer taps, where
both segments in series present about four times that. The bias alone
decides which pair and which driver section conduct. The pairs and their
bias form the drawn core (`libpa_core`), which every figure below simulates
as extracted from its layout. The driver, the lumped transformer (k = 0.75,
winding Q of 10) and the top level are schematics.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.35 to 1.65 V, 1.5 V typical | Driver, bias and reference |
| VDDPA | supply | same supply as VDD | Centre tap of the primary, the output stage's only DC feed |
| VSS | ground | 0 V | Common ground of every block and of the load |
| INP, INN | input | RF, 100 ohm differential | Drive, terminated on chip by 100 ohm and coupled by capacitors, so no DC bias is needed |
| EN | input | CMOS, 0 V or VDD | Enable, high is on |
| MODE | input | CMOS, 0 V or VDD | High selects HP, low selects LP |
| IREF | input | 50 uA into the pin | Bias reference |
| OUT | output | RF, 50 ohm single-ended | Secondary of the transformer, at VSS for DC |

## States

| EN | MODE | State | Quiescent current at typical |
|---|---|---|---|
| 0 | x | Disabled: the CS gate lines and the HP cascode gates are pulled to 0 V | 84.6 uA from VDD, the reference and the limiter's PTAT cell included; 0.089 uA from VDDPA |
| 1 | 1 | HP: the HP driver section and the HP pair are on, class AB | 6.03 mA in the HP pair |
| 1 | 0 | LP: the LP driver section and the LP pair are on, near class B | 0.69 mA in the LP pair, 3.01 mA from VDD |

## Using Libpa

VDD and VDDPA are fed from the same 1.35 to 1.65 V supply. They are kept
apart because VDDPA feeds only the centre tap, so its current gives the
output stage's DC power, and drain efficiency is the fundamental power in the
50 ohm load over that power. VDD carries the driver, the bias and the
reference. A 50 uA reference current must flow into IREF, from VDD in our
benches. It is drawn in every state, and with the PTAT cell of the CGH
limiter, which stays biased so that its npn13G2 devices never rest at zero
current, it makes up nearly all of the disabled current.

The drive comes from a 100 ohm differential source across INP and INN, and
input power is quoted as the power available from that source. OUT drives a
50 ohm load to VSS with no blocking capacitor, since the secondary already
holds OUT at VSS and the tuning capacitor from OUT to VSS is part of Libpa.
The benches run at 2.44 GHz. In the plotted runs at typical, HP reaches
0 dBm output at about −6.2 dBm available and LP reaches 0 dBm at about
+3.6 dBm available. HP reaches 10 dBm at about +2.6 dBm available,
interpolated in the `levels.txt` table of `hp_sweep` at typical in the CI
run that the Results name. In the plotted runs LP gives the higher drain
efficiency at every output that it reaches, up to 6.5 dBm at +12 dBm
available, and HP serves the outputs above that up to its compression point.
At 0 dBm, LP runs at 17.67% drain efficiency against 7.08% in HP mode
(`backoff` in the CI run of 2ecf225).

EN and MODE are CMOS inputs at the VDD levels, and the benches drive them
through 1 kOhm with 1 ns edges. The mode can be changed under drive. After
an EN or MODE edge the output stays within 0.5 dB of its final level (or
below −30 dBm when disabling) within 266 ns at typical and 411 ns at the
slowest corner (slow_cold, CI run of 2ecf225), so a burst can start 500 ns after an edge. The device
voltages stay inside their ratings through mode changes and disabling at the
highest drive that the stress bench applies (3 dB beyond each mode's
compression point, at fast_cold and at slow_cold).

In HP mode the outer taps swing about twice as far as the HP taps, and
the off LP cascode device, rated at 3.0 V, takes that swing less its
source node, which sits a threshold below VDD. At 1.65 V the HP stage is
strong enough to pass the rating, so the HP cascode gates sit on CGH, a
line that the bias holds near VDD and pulls down in two ways. A knee, made
from a PTAT current, lowers CGH as VDD rises, so that a sudden rise of the
drive finds the stage already held back: with no drive the `limiter`
bench reads CGH at 1.26 V at fast_cold (1.65 V) and 1.345 V at slow_cold
(1.35 V). The CGH limiter then senses the peaks of the outer taps and
compares them with a replica of the off LP cascode node plus an offset
from a VBE and a PTAT drop. Once the off LP cascode voltage passes about
2.75 V it sinks CGH, and the HP output stops rising. At 50 ohm it acts
only near the top of the HP range: at typical it starts near +8 dBm
available, and at slow_cold it stayed off up to +12 dBm available in
the two `h2` samples probed. The mismatch of the limiter's own devices
moves the knee, so at fast_cold and 50 ohm the off LP cascode peaks at
2.46 to 2.96 V over ten samples (2.81 V without mismatch; extracted core,
`make stress-mismatch` on 167acc9, a commit with the circuits, layout and
benches of 6f23097 that is not in main's history): within the 3.0 V budget
over mismatch, and over the 2.85 V of the nominal case in four of them. Into a mismatched load the HP taps see more than 100 ohm at some
phases, the swing for a given current grows, and the limiter holds the
outer taps down by lowering CGH, so the HP output compresses earlier at
those phases. At the worst phase at fast_cold the limiter is late while
the drive of the `vswr` bench rises from nothing to +12 dBm available in
20 ns, and the off LP cascode reaches 3.40 V at 45 degrees, the worst of
the eight phases of `make vswr` on 167acc9 (3.27 V at 0, 3.09 V at 90 and
2.89 V at 315 degrees, at most 2.70 V at the others), for about 15 ns before it
catches up (the design failure notes, "vswr_hv"); a slower ramp of the
drive has not been simulated. The limiter is a loop through the stage's
envelope, and it settles: after the drive steps between +8 and +12 dBm
available and after each EN and MODE edge at +12 dBm at fast_cold, CGH
comes within 20 mV of its final level in at most 305.5 ns (disabled to
HP) and rings by at most 16.5 mV (`make steps` on 1403cd8,
`doc/limiter_steps.md`).

## Results

The figures are those of the README's Results section, from the whole
`signoff run signoff/libpa.toml` that `bash .ci/run` made on a fresh clone
of commit 9d00167, which gave the same figures as the earlier runs of
d705264, 2ecf225 and b803ebc, on the same circuits. Every row
ran on the extracted core, with the driver,
transformer and top level as schematics, and the bench column names the
bench of that run. The corners are typical (tt, 1.5 V, 27 C), slow_cold (ss,
1.35 V, −20 C), slow_hot (ss, 1.35 V, 85 C) and fast_cold (ff, 1.65 V,
−20 C). An empty cell is a corner at which the row is not judged. A dash
means that the sweep never reached the output at which the row is read, and
the sweep's top output is given in parentheses. A pending row misses at one
corner or more and is listed as open in `signoff/pending`.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Source | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| HP P1dB (dBm) | ≥ 10 | 12.01 | 9.28 | – (top 8.44) | 11.92 | extracted core | hp_sweep | pending |
| HP drain efficiency at 10 dBm (%) | ≥ 25 | 25.9 | 26.4 | – | 24.3 | extracted core | hp_sweep | pending |
| Total supply at 10 dBm, HP (mW) | ≤ 80 | 76.7 | | | | extracted core | hp_sweep | met |
| LP drain efficiency at 0 dBm (%) | ≥ 15 | 17.7 | 18.8 | 18.6 | 16.2 | extracted core | lp_sweep | met |
| LP drain efficiency at −6 dBm (%, stretch) | ≥ 10 | 8.05 | | | | extracted core | lp_sweep | unmet |
| LP / HP drain efficiency at 0 dBm | ≥ 2 | 2.49 | | | | extracted core | backoff | met |
| H2 at 10 dBm, worst of 10 mismatch samples (dBc) | ≤ −30 | | −51.83 (nine samples; sample 6 tops out at 9.97 dBm); fails on the schematic, where no sample reaches 10 dBm (run below) | | | extracted core | h2 | pending |
| Least Rollett K, 0.5 to 8 GHz | ≥ 1 | 235 | 252 | 259 | 293 | extracted core | stability | met |
| Largest \|Delta\|, 0.5 to 8 GHz | ≤ 1 | 0.35 | 0.36 | 0.34 | 0.37 | extracted core | stability | met |
| Largest sg13_lv voltage (V) | ≤ 1.6 | | 1.17 | | 1.17 | extracted core | stress | met |
| Largest sg13_hv voltage (V) | ≤ 3.0 | | 2.35 | | 2.81 | extracted core | stress | met |
| Largest sg13_hv voltage, 2:1 VSWR load at 45 degrees (V) | ≤ 3.0 | | | | 3.40 | extracted core | vswr | pending |
| Margin of the states at +8 dBm drive (dB) | ≥ 0 | 1.45 | −0.36 | −2.13 | 1.38 | extracted core | sequence | pending |
| Settling after EN and MODE edges (ns) | ≤ 500 | 266 | 411 | 407 | 285 | extracted core | sequence | met |
| Model P1dB error (dB) | ≤ 0.5 | 0.0724 | | | | model against extracted core | model | met |

HP output at 1.35 V falls short at both slow corners, which also keeps
one H2 mismatch sample at slow_cold just under 10 dBm on the extracted
core; these wait for a boost of CGH above VDD at 1.35 V, which is not
built. On the schematic, the view that the specification names for the H2
row, HP reaches 10 dBm at slow_cold in none of the ten samples (tops of
7.62 to 7.80 dBm with +12 dBm available, `signoff sim signoff/libpa.toml h2
--schematic --corner slow_cold` on 725a3f5), so the row fails there in
every sample, because the kit's model gives the schematic's HP CG, one
instance of w = 800 um with ng = 26, seven times the gate resistance of
the 26 drawn fingers. HP drain efficiency at 10 dBm misses by 0.7 points
at fast_cold, and misses also at 1.65 V with slow transistors at −20 C
(22.57%) and with fast transistors and wcs passives at −20 C (21.79%,
both in `make crossings`, `doc/crossings.md`), and fails with fast
transistors at 1.65 V and 85 C (23.61%), all on the extracted core (the
last from `signoff sim signoff/libpa.toml hp_sweep --corner fast_cold
--at temp=85` on 725a3f5). Where the limiter acts (typical and
fast_cold), the `hp_sweep` staircase reads HP P1dB about 0.5 dB above a
settled carrier: at typical the `model` bench's transistor sweep, whose
levels settle, gives 11.43 dBm against the 12.01 dBm above (design failure
notes, "Staircase levels shorter than the bias settling"). The stress rows
at slow_cold are our own, and the 2:1 VSWR row is our own at the worst of the
eight phases of `doc/load_mismatch.md`. The design failure notes give the
attempts and the analysis. The specification holds the settling
time at typical, and the other corners come from our own row on the same
bench. The transformer model has no winding or substrate capacitance, so the
second harmonic reaches the load only through the imbalance of the mismatch
samples, and the H2 row does not see what a real winding capacitance would
couple through.

### Plots

![Output power and drain efficiency against available input power](sweep_typical.png)

Output power and drain efficiency against available input power at typical,
HP and LP mode, on the extracted core, from the `levels.txt` tables of the
hp_sweep and lp_sweep runs of `make plots` on commit 138c159 (run folders
`build/plots/hp_sweep` and `build/plots/lp_sweep`). These runs were made on the design before the
CGH limiter and gave P1dB of 11.17 dBm and 17.6% LP drain efficiency at
0 dBm, where the table now gives 12.01 dBm and 17.7%; the plots have not
been redrawn since. Each level of these staircases is read 16 periods after its
step, before the gate lines have settled, so near compression they read
the output about 0.65 dB low in LP mode and 0.14 dB low in HP mode against
a carrier held at one level (the design failure notes, "Staircase levels
shorter than the bias settling").

![Rollett K and |Delta| against frequency](stability_typical.png)

Rollett K and |Delta| from 0.5 to 8 GHz at quiescent bias and typical, HP
and LP mode, on the extracted core, from the `kdelta.txt` table of the
stability run of `make plots` (`build/plots/stability`), which gives the
least K of 245 and the largest |Delta| of 0.35 on the design before the
CGH limiter (the table now gives 235 and 0.35).

![The drawn core](libpa_core.png)

The drawn core from the GDS that `make layout` builds, drawn by
`make picture`. From left to right: the HP bypass plates, the HP pair, the
bias, the LP pair and its plates.

`make plots` reruns the hp_sweep, lp_sweep, stability and model benches at
typical into `build/plots/` and redraws the four plots.

## Behavioural model

The complex-envelope model in `model/` describes each mode by three
equations of the drive x = sqrt(P_avail / 1 mW), with y = sqrt(P_out / 1 mW):

| Part | Equation | Parameters |
|---|---|---|
| AM-AM | u = G x (1 + e x^2), y = u / (1 + (u / y_sat)^(2p))^(1/(2p)) | small-signal gain G, expansion e, saturated output y_sat, knee p |
| AM-PM | phi = phi_0 + S(x; a1, b1) + S(x; a2, b2), S = a x^2 / (1 + b x^2) | two Saleh phase terms, the first for the expansion and the second for the compression |
| Drain current | i = c_0 + c_1 y + c_2 y^2 + c_3 y^3 + c_4 y^4, with y = y(x) | polynomial through the AM-AM curve |

The expansion term is there because a class AB stage gains as its
conduction angle grows before it runs out of swing. The drain current is a
polynomial in the drive taken through the AM-AM curve, since the stage
draws in step with its output swing and saturates with it. Fitted to the
coarse sweeps of the run below, a polynomial in x of the same degree
misses the drain current of the independent sweep by up to 4.4% (HP) and
3.2% (LP), and the polynomial through y(x) by up to 1.3% and 1.5%. The
model's output power stays within 0.11 dB of that sweep.

The `model` bench fits the model at the corner it runs at. It simulates a
coarse sweep of each mode on the extracted core (-21, -17 and -13 dBm, then
3 dB steps from -9 to +12 dBm available), fits the three parts by least
squares, and predicts each mode's P1dB. It then simulates an independent
sweep in 0.5 dB steps around each predicted compression point and measures
P1dB there with the same measurement as `hp_sweep`. The model never sees
those points. HP compression is read against the gain at -21 dBm, as the
hp_p1db row reads it. The LP pair sits near class B and its gain rises by
5 dB from the lowest drive, so LP compression is read against its peak gain.
Every large-signal level holds 40 to 128 periods, long enough for the gate
lines to settle, so the model is the steady response to a carrier, and its
figures differ from the 24-period staircases of the locked sweeps, which
read each level before the stage has settled (the Results give the HP
compression point both ways).

Results of `signoff sim signoff/libpa.toml model --corner typical`, the
model run of `make plots` on commit 138c159 (`build/plots/model`), at typical, fitted to and
compared with the extracted core:

The table below is of the design before the CGH limiter. The `model` bench
of the CI run of 9d00167, on the present design, gives P1dB of 11.48 dBm
(HP) and 5.96 dBm (LP) against 11.43 and 5.89 dBm from the transistors,
an error of 0.0724 dB, and an average drain efficiency of 20.05%.

| Figure | HP | LP |
|---|---|---|
| P1dB, model (dBm) | 11.27 | 6.01 |
| P1dB, transistors in the independent sweep (dBm) | 11.26 | 5.93 |
| AM-PM at P1dB, model (deg) | 3.6 | 24.7 |
| AM-PM at P1dB, transistors (deg) | 1.7 | 24.1 |
| Fit residual of the gain, rms (dB) | 0.028 | 0.023 |
| Fit residual of the phase, rms (deg) | 1.29 | 0.23 |
| Fit residual of the drain current, rms (mA) | 0.065 | 0.050 |

The P1dB error (`model.p1db_error_db`, the larger of the two magnitudes) is
0.077 dB against the specification's 0.5 dB. The average drain
efficiency over -6 to 10 dBm output in 1 dB steps, each power taken in the
mode that reaches it with the higher efficiency, is 19.9%. LP serves
every power up to 6 dBm and HP from 7 dBm up. The two Saleh terms follow
the LP phase to 0.2 degrees but the HP phase, which rises by 9 degrees and
falls back within 8 dB of drive, only to about 1.3 degrees rms, so the
model gives 3.6 degrees of AM-PM at HP compression where the transistors
give 1.7.

![Model AM-AM and AM-PM against the transistors](model_amam_typical.png)

Output power and AM-PM (phase against the phase at -21 dBm available) of
the model (lines) against the coarse sweep that it was fitted to (open
circles) and the independent fine sweep (dots), both modes, from the model
run of `make plots`. The crosses mark the model's P1dB.

![Drain efficiency against output power](model_de_typical.png)

Drain efficiency against output power of both modes, from the model
(lines) and the coarse sweeps (circles), with the mode chosen at each
1 dB step from -6 to 10 dBm (diamonds), the mode change and the average
efficiency, from the same run.

`make model-corners` runs the model bench at every corner, outside CI, and
writes [Model at every corner](model_corners.md) with each mode's P1dB,
AM-PM at P1dB and the average efficiency. Its run on commit cdb9826 gives a
P1dB error of at most 0.18 dB at every corner. At slow_hot the HP mode
compresses at 7.85 dBm and never reaches 9 dBm, so no average efficiency
is formed there.
