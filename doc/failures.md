# Design failures

Each note gives what failed, why, and what was done about it. Figures name the
run that showed them.

## Tank detuned at the capacitor corners

The `xfmr` bench at slow_cold and fast_cold gave 90.8 and 100.1 ohm on the HP
taps against the 95 to 100 ohm window of typical. The cap_cmim corners move
both tuning capacitors together by a few percent, and the tap resistance of a
doubly tuned transformer is steep in the capacitance. The window is held at
typical only (own rows `xfmr_r_hp` and `xfmr_r_lp`), while the efficiency rows
and the locked power rows are judged at every corner, so the effect on the
real figures stays visible.

## HP output power short of the 10 dBm compression point

`hp_sweep` at typical gave P1dB = 7.8 dBm, at most 8.3 dBm at the top drive
(+6 dBm available), 21% drain efficiency at 8 dBm, and the HP CS drain down to
0.15 V at 8 dBm, so the CS is in triode at the bottom of each swing. Two
attempts on the pair did not move P1dB:

1. CS 300 um per side instead of 200 um. The highest output rose to 9.3 dBm
   but P1dB stayed at 7.8 dBm. That run did not separate the driver's
   compression from the pair's.
2. CG 1.2 mm per side instead of 0.8 mm, with the tank left as it was.
   P1dB did not rise. The extra drain capacitance was not retuned out, so
   the run says nothing about a wider CG in a retuned tank.

The row stays pending with its figure.

## False operating point after a mode change by alter

The first `quiescent` bench switched one copy of the amplifier from HP to LP
by `alter` on its MODE source between AC analyses. At typical the new
operating point had an LP tap at -1.5 V and the supply sinking 126 mA, which
gave 20.8 ohm on the LP taps. Newton had started from the HP solution and
settled on a false one. Each state now has its own copy with fixed sources,
so every operating point is reached by the transient from power-up, and the
LP taps read 353 ohm.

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
