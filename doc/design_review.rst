Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete
cases through it by hand and by solving its lumped transformer model. A second
reading of the plan and the specification added case S1. Nothing in either
review was simulated, so every finding below is tied to a bench or test that
now runs in CI, or is listed as pending where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - With capacitance only across the HP taps and 50 ohm straight on the
       secondary, the tuned HP tap resistance is at least 178 ohm, and the
       best efficiency with Q = 10 is 67.5%.
     - serious
     - Both windings are tuned: C2 from OUT to VSS and a cap_cmim across the
       HP taps (``libpa_tank``).
     - ``xfmr`` bench at every corner, own rows ``xfmr_known_answer``,
       ``xfmr_r_hp``, ``xfmr_r_lp``, ``xfmr_eff_hp`` and ``xfmr_eff_lp``.
   * - R2
     - At 60 to 80 ohm on the HP taps, 10 dBm at 1.65 V needs so little swing
       that class B gives under 25% drain efficiency.
     - serious
     - The HP taps are tuned to 95 to 100 ohm, so 10 dBm needs about 0.8 V
       per side.
     - ``hp_sweep`` at every corner, fast_cold included (``hp_de_10dbm``).
   * - R3
     - At 280 ohm on the LP taps, LP drain efficiency at 0 dBm and 1.65 V is
       at most 14.9%.
     - serious
     - The LP taps see 370 to 400 ohm (four times the HP taps), and the LP
       pair is biased near class B.
     - ``lp_sweep`` at every corner (``lp_de_0dbm``), ``backoff`` at typical
       (``de_ratio_0dbm``).
   * - R4
     - One driver output on both pairs swings the off LP gates by about
       0.4 V in HP mode, so the off LP stack conducts once its drain falls
       below about -0.1 V and HP saturates near 9.7 dBm at 1.35 V.
     - serious
     - The driver has separate HP and LP sections sharing the input. The off
       section is unbiased, so the off pair's gates see only feed-through.
     - ``hp_sweep`` at every corner (slow_cold and slow_hot included), own
       rows ``offgate_hp_mode``, ``offpair_hp_mode`` and ``offlp_drain``.
   * - R5
     - A series sg13_hv switch in a CS bias line is subthreshold at
       slow_cold, so the line settles in microseconds.
     - serious
     - Each line has its own replica tied through rppd with no switch in
       series. A line is turned off by an sg13_hv pull-down on its replica,
       and its reference current is steered by sg13_hv PMOS.
     - ``sequence`` at every corner, own row ``settle_all``.
   * - R6
     - A 1 mm HV cascode per side puts about 0.5 pF on each HP tap, most of
       the tank's budget, and 2 pF of CG gate on a 2 pF bypass.
     - serious
     - Every tap device and wire fits a per-tap budget (0.42 pF per HP tap,
       0.12 pF per LP tap), and the capacitor across the HP taps is sized
       for it. The CG gates are tied and bypassed by 10.8 pF per pair.
     - ``quiescent`` at every corner prints the tap capacitances (own rows
       ``tap_c_hp``, ``tap_c_lp``) and the tap resistance and efficiency with
       the real devices on the tank. Own row ``cs_vds_peak`` in
       ``hp_sweep`` at slow_cold.
   * - R7
     - A replica at VDS = 0.5 V against a CS near 0.9 V gives 1.3 to 2 times
       the planned quiescent current at the fast corner.
     - minor
     - Each replica branch has an sg13_hv cascode at VDD.
     - ``quiescent`` at every corner, own rows ``iq_hp`` and ``iq_lp``.
   * - R8
     - The model cards' 1.6 V VDB and VSB limits of sg13_hv devices are
       exceeded by every HV drain on the supply.
     - minor
     - Not judged, because the process specification gives 12 V junction
       breakdown. The LV bulk limits are judged.
     - ``stress`` at fast_cold (``hv_stress``, ``lv_stress``) and the
       stress measurement tests.
   * - R9
     - Class-AB gain expansion puts P1dB past the peak gain, and a plain
       Rapp curve cannot expand.
     - minor
     - P1dB is taken against the gain of the lowest level, and the off-LP
       drain row is read at 10 dBm output. The model's AM-AM has an
       expansion term ahead of its Rapp limiter.
     - Measurement test ``sweep-1.1`` (an expanding staircase) and the
       model test ``test_fit_recovers_expansion_and_p1db`` (a synthetic
       expanding curve whose expansion and P1dB the fit must recover).
   * - R10
     - About 0.5 pF on each driver output leaves 0.35 V of swing at 5 mA
       per side.
     - minor
     - Each driver section loads only its own pair, within 25 mW (HP) and
       4 mW (LP).
     - ``hp_sweep`` and ``lp_sweep`` at slow_cold run the driver into the
       real pairs.
   * - R11
     - 20 kOhm of rppd with 3 to 8 pF on a gate line gives a time constant
       up to 160 ns against the 500 ns settling row.
     - minor
     - Every line's rppd is at most 8 kOhm (4 kOhm into the CS lines).
     - ``sequence`` at every corner, own row ``settle_all``.
   * - R12
     - The CPU budget left out ``sequence``, ``backoff``, the model and the
       faults.
     - minor
     - Every bench has a budget, and the README gives the measured time of
       one ``hp_sweep`` and of the whole CI run. The model bench runs its
       transistor sweeps as separate ngspice processes, two at a time.
     - The CI run itself.
   * - R13
     - The sweeps go 3 dB past compression, so the stress bench must reach
       their top drive, where the off LP CG sees about 2.9 V at 1.65 V.
     - minor
     - The stress bench drives each mode up to the sweeps' top level, then
       changes mode and disables at that level.
     - ``stress`` at fast_cold (``hv_stress``, ``lv_stress``).
   * - R14
     - A quarter-current driver in LP mode halves the LP gate swing.
     - minor
     - The LP driver section is sized for the LP pair alone.
     - ``lp_sweep`` at every corner.
   * - S1
     - The plan's fallback for off LP cascode overvoltage (holding the off
       cascode node up through a high-value rppd) cannot work. The off CG
       conducts whenever its drain falls below about 0.9 V and pulls the
       node down each cycle, and 20 uA through 20 kOhm cannot restore a
       0.1 pF node in the 125 ps left before the drain's peak.
     - serious
     - The fallback is not built. The HP swing is held below the level where
       the off LP CG reaches 3.0 V by the saturation of the HP stage itself.
       At fast_cold with +9 dBm available, the top of the sweeps, the worst
       sg13_hv device is that off LP CG at 2.57 V. A later stage that
       reaches more swing must keep this margin, or clamp the outer taps.
     - ``stress`` at fast_cold at the sweeps' top drive (``hv_stress``).

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, with the HP CS and CG
drain currents probed apart. A reviewer who had no part in the changed plan
then read it against the first cut's figures (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - At slow_hot with +9 dBm available the HP stage saturates at
       6.1 dBm. Both drain currents peak near 25 mA, the CS is deep in
       triode and the CG current lags by about 30 degrees, with about
       1 pC per side per cycle of cascode node charge.
     - serious
     - Four attempts are recorded in the design failure notes (wider CS and
       CG, CG gates driven in phase from the CS gate lines or the input, a
       doubled driver, a lower HP bias). An ideal CG gate source 0.6 V
       above VDD still gives only 7.1 dBm, so the row is out of reach at
       1.35 V with this driver and pair and stays pending. The lower HP
       bias (replica at 1/33 of the CS) is kept.
     - ``hp_sweep`` at every corner (``hp_p1db``), ``make probe`` for the
       two drain currents at any corner.
   * - C2
     - ``lp_sweep`` at slow_hot tops out at -1.8 dBm with +9 dBm available.
     - serious
     - The LP pair got less current a volt of drive at ss and 85 C and its
       driver's swing was capped by its RC rise. The LP CS is now 110 um,
       the LP driver section has 310 ohm loads and 1.2 pF coupling, and
       the LP replica was retuned. The attempts are in the design failure
       notes.
     - ``lp_sweep`` at every corner (``lp_de_0dbm``), 18.6% at slow_hot on
       the extracted core.
   * - C3
     - HP drain efficiency at 10 dBm is 24.0% at fast_cold.
     - serious
     - Three attempts are recorded (bias, tank tuning for the bcs
       capacitors, a lower CG gate and a smaller CS). The best in the design
       gives 24.2%, and the row stays pending.
     - ``hp_sweep`` at fast_cold (``hp_de_10dbm``).
   * - C4
     - ``offpair_pct`` reads negative, since the off LP drain dips below
       0 V and its junction conducts.
     - minor
     - The off pair's conduction is the larger magnitude of the mean
       current of either side, over the on pair's.
     - Measurement tests ``sweep-1.7`` to ``sweep-1.9``, own rows ``offpair_hp_mode`` and
       ``offpair_lp_mode``.
   * - C5
     - The stability bench switches to LP by ``alter`` with no check of the
       new operating point.
     - minor
     - Each mode's operating point is checked before its S-parameters are
       used (taps within 50 mV of VDDPA, VDDPA current in its window), and
       the run fails otherwise.
     - ``stability`` at every corner.
   * - C6
     - The HP CG's comment gave about 1 mm for an 800 um device.
     - minor
     - The comment gives the device's size and the reason for it.
     - None needed.
   * - C7
     - The LP state of ``sequence`` has under 1 dB of margin at slow_cold.
     - minor
     - On the extracted core the LP state has 3.1 to 6.2 dB at typical,
       slow_cold and fast_cold, but 0.86 dB at slow_hot. A wider LP CG
       closes it and costs HP drain efficiency, so the goal is listed as
       unmet.
     - ``sequence`` at every corner, listed in ``signoff/pending``.
   * - C8
     - A stronger HP stage raises the off LP CG toward its 3.0 V rating.
     - minor
     - On the schematic ``stress`` at fast_cold gave 2.54 V. The drawn
       core's HP stage is much stronger (see X1), and with the sweeps taken
       to +12 dBm available the off LP CG reaches 3.74 V. The off LP stack
       cannot hold the outer taps' swing whatever its bias, so the HP CG gate
       needs a limit near 1.25 V at 1.65 V (an ideal source there keeps
       the outer taps at 3.61 V). That limit is now built as CGH, and its
       review follows below.
     - ``stress`` at fast_cold (``hv_stress``).
   * - C9
     - The quiescent bench's two held copies get no operating-point check.
     - minor
     - One loop checks the taps and the tap current of every copy.
     - ``quiescent`` at every corner.
   * - P1
     - The first diagnosis of C1 (the CG limits at DC) did not fit the
       figures.
     - serious
     - The drain currents were probed apart, which showed the lagging CG
       current and the node charge.
     - ``make probe``.
   * - P2
     - A wider CG costs drain efficiency through its node charge.
     - serious
     - The CG stays at 800 um. Attempt 1 of C1 showed that a wider CG adds
       node charge without more CG current.
     - ``hp_sweep`` at typical and fast_cold.
   * - P3
     - A planted fault in the core schematic alone is not simulated once
       the core is drawn.
     - serious
     - The short-bench fault patches the driver, which stays schematic.
     - The fault entry of ``signoff/libpa.toml`` (own row ``vdd_lp_mode``).
   * - P4
     - The model's agreement row cannot catch a fault that moves a figure of
       the model.
     - serious
     - That fault (the core's LP drains wired to the HP taps at the top
       level) moves the model's LP compression point and its efficiency at
       backoff, and names the transistor row ``de_ratio_0dbm``.
     - The fault entry ``lp_pair_on_hp_taps`` of ``signoff/libpa.toml``.
       On a patched copy, the ``model`` bench at typical gave an LP P1dB of
       1.09 dBm (6.01 dBm without the fault) and an average efficiency of
       12.6% (19.9%), while its own agreement row still passed at 0.12 dB.
   * - P5
     - The layout fault examples were invisible to LVS (swapped fingers of
       one device, one via missing from an array).
     - serious
     - The planted layout fault contacts a CS unit's gates to the other
       side's gate line, which changes connectivity.
     - The fault entry of ``signoff/libpa_core.toml``, caught by ``lvs``.
   * - X1
     - Found with the drawn core: the schematic's HP CG, one instance with
       ng = 26, has 39 ohm of gate resistance in the kit's model, where its
       26 drawn fingers have 5.6 ohm, so the schematic underestimates the
       HP stage by about 2.6 dB of P1dB at typical.
     - serious
     - Every locked row runs on the extracted core. The tank was retuned
       for the extracted taps, and the sweeps and the stress bench were
       taken to +12 dBm available, 3 dB past the extracted stage's
       compression input at fast_cold.
     - ``hp_sweep`` and ``stress`` at every corner they run, on the
       extracted core.

Review of the HP cascode gate limit
-----------------------------------

The plan kept the CG gates at VDD in every state. On the drawn core that
lets the HP stage swing the outer taps far enough at 1.65 V to put 3.74 V on
the off LP CG (C8), so the HP CG gates now take their voltage from CGH, a
line made in the bias. RGX (4.2 kOhm) feeds CGH from VDD through the
enable switch MGE. The current of a 30 kOhm rppd from the same switch,
less one 25 uA reference unit, is mirrored 16 times into CGH. Below the
knee the mirror carries nothing and CGH sits at VDD. Above it CGH stays
near 1.3 to 1.4 V. When disabled, MGE opens and MGP holds CGH at 0 V. The
block is feed-forward, so it has no loop to keep stable. The HP replica cascode (MCHG) sits on CGH too, so
the replica sees the pair's CG gate. The LP CG gates stay at VDD.

A reviewer who had no part in the change worked it through with DC,
operating-point and transient runs of the block alone (CGH loaded by 290
ohm and 13.5 pF) and of the netlisted bias, with mismatch added as gate
offsets of the kit's sigma. The stress and P1dB effects below are
estimates from the sensitivities that the scratch runs of the change gave
(2.27 V of stress and 6 to 11 dB of P1dB per volt of CG gate), not runs.
L5 was found in the first whole run of the drawn change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - The limit is made from the reference current, an rppd and a
       threshold, and above the knee the mirror's gain (16 RGX over the
       sense resistance, 2.24) multiplies the spread of the knee. At 1.65 V
       CGH runs from 1.24 V (ff, bcs, 85 C) to 1.53 V (ss, wcs, -20 C).
       The estimated stress was 3.16 V at the crossing ss, 1.65 V, -20 C
       and 3.22 V with ff and wcs resistors at 1.65 V and -20 C. The
       crossing runs gave 2.99 V and 3.156 V.
     - serious
     - The locked fast_cold corner (ff with bcs resistors) is met at
       2.83 V. A limit that moves with neither the rppd corner nor the
       threshold needs an on-chip voltage reference (a bandgap from the
       kit's npn13G2, for example), which is not built. The miss at ff with
       wcs resistors is listed in ``doc/crossings.md``.
     - ``stress`` at fast_cold in CI, ``stress`` at ss_cold_high and
       ff_wcs_cold in ``make crossings``.
   * - L2
     - The knee falls below 1.35 V at the fast process with bcs resistors
       when hot. At ff, bcs, 85 C and 1.35 V CGH is 1.2475 V, 102 mV under
       VDD, and HP P1dB at that crossing (10.41 dBm before the change) was
       estimated at 9.3 to 9.8 dBm. At ss, bcs, -20 C CGH is 10 mV under
       VDD. The crossing runs gave a top output of 9.64 dBm at ff_hot_low
       and P1dB = 9.50 dBm at ss_bcs_cold (10.00 dBm before).
     - serious
     - As L1, the reference is not built, and both misses are listed in
       ``doc/crossings.md``.
     - ``hp_sweep`` at the crossings in ``make crossings``.
   * - L3
     - Mismatch of MGS against MR0 and of MGD against MGO moves CGH by
       71 mV (3 sigma, root-sum-square) at fast_cold, which would take the
       off LP CG to about 3.03 V at +3 sigma.
     - minor
     - Not fixed. The stress row runs without mismatch, and the estimate
       is listed in ``signoff/pending``. Wider mirror devices in a common
       centroid would cut it.
     - None in CI; listed.
   * - L4
     - The first form parked CGH at VDD when disabled, and the stress bench
       never enabled or disabled HP at its top drive. With both edges added
       at +12 dBm available, the first whole run gave 3.004 V on the off LP
       CG 16 ns after EN fell from HP, because CGH rose toward VDD while
       the HP stage was still driven.
     - serious
     - When disabled, MGE opens and MGP holds CGH at 0 V, with no current
       drawn. An enable brings the CG gates up from below, and a disable
       stops the HP stage at once.
     - ``stress`` at fast_cold, with both EN edges at the top drive.
   * - L5
     - The first drawing of CGH widened the bias by 60 um, and the LP gate
       rails, which ran from the left end of the bias to the LP pair, grew
       with it by 8 fF each. LP gain at slow_hot fell by 0.2 dB, and the off
       HP gate swing at 0 dBm in LP mode rose from 49.4 to 52.7 mV against
       the own row's 50 mV. The same drawing put the limit's sense node CGN
       next to GHP_P in the channel (8.7 fF).
     - minor
     - The LP gate lines drop to their rails at the LP end of the bias, so
       their rails stay short whatever the bias holds (33 and 37 fF on the
       whole lines, against 67 and 80 fF before the change). CGT, which
       sits at VDD through MGE, now separates CGN from GHP_P, and the CGH
       rail runs between VSS and VDD.
     - ``lp_sweep`` at every corner (own row ``offgate_lp_mode``).

Review of the drawn core and of the CGH plan
--------------------------------------------

The drawn core was read again as netlists, layout script and results, with
its whole CI run repeated on a clean clone and ``hp_sweep`` rerun on copies
of its extracted run folders (E1 to E9). The plan for the HP cascode gate
line at both ends of the supply was then read against the specification
and the built design, with cases worked by hand (G1 to G5). Each line below
names the test or run that now covers the finding, or says why it is still
open. An open finding is listed in ``signoff/pending`` where it leaves a row
unmet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - The out-of-reach claim for HP at 1.35 V rests on the schematic,
       whose multi-finger CG has seven times the drawn gate resistance. On
       the extracted core CGH above VDD lifts P1dB at slow_hot past 10 dBm.
     - serious
     - Open. The CGH boost that lifts CGH above VDD at 1.35 V is not built
       yet; the limiter below is the part it relies on at 1.65 V. Until it
       is, ``hp_p1db``, ``hp_de_10dbm`` and ``function_modes`` stay in
       ``signoff/pending`` with the extracted figures.
     - ``hp_sweep`` at both slow corners, once the boost is built.
   * - E2
     - The off LP cascode passes its 3.0 V rating at legal cases: 3.16 V at
       ff with wcs resistors, an estimated 3.03 V with mirror mismatch at
       fast_cold, over 3.0 V into a 2:1 VSWR load at some phases at
       fast_cold. The knee of CGH was the reference current through an rppd.
     - serious
     - The CGH limiter in ``libpa_bias`` compares the peak of the LP taps
       with a replica of the off LP cascode node plus an offset made from an
       npn13G2 VBE, a PTAT current and an rppd ratio, and sinks CGH when
       the peak passes it. The knee now comes from the PTAT current. The
       attempts and figures are in the design failure notes ("Off LP
       cascode held by the CGH limiter").
     - ``stress`` at fast_cold and slow_cold, ``limiter`` over ten mismatch
       samples (own row ``limiter_trip``), ``vswr`` at its worst phase
       (own row ``vswr_hv``, pending); ``make crossings``, ``make vswr``,
       ``make stress-mismatch`` and ``make steps`` outside CI. The step
       responses of ``make steps`` on 1403cd8 at fast_cold settle within
       305.5 ns (disabled to HP at +12 dBm available) and ring by at most
       16.5 mV. ``stress`` gives 2.639 V at
       ss_cold_high and 2.490 V at ff_wcs_cold (3.156 V before) in the
       crossings record, and 2.81 V at fast_cold and 2.35 V at slow_cold in
       the CI run of 2ecf225; the VSWR row (3.40 V at 45 degrees, the
       worst of the eight phases of ``make vswr`` on 167acc9, a commit
       with the circuits of 6f23097 that is not in main's history) stays
       open. The stress over mismatch gives 2.464 to 2.959 V over the ten
       samples of ``make stress-mismatch`` on 167acc9, within the 3.0 V
       budget over mismatch.
   * - E3
     - The chain has little gain (5.4 dB in HP and -8.1 dB in LP at
       typical), so LP needs about +3.6 dBm available for 0 dBm out.
     - serious
     - Open. The gain, PAE and drive tables of the datasheet are later
       work; so is more gain.
     - None yet.
   * - E4
     - The P and N halves of the drawn pairs differ (149.8 fF on HPP against
       134.1 fF on HPN), and only HPP's capacitance is printed.
     - minor
     - Open. Mirrored halves, both taps printed and the CG bypass joined at
       both ends are later work.
     - ``quiescent`` prints HPP only for now.
   * - E5
     - The sweeps read unsettled levels: 24 periods a level against about
       120 periods of HP gate line settling.
     - minor
     - Open. The model bench holds settled levels (design failure notes,
       "Staircase levels shorter than the bias settling"); the locked
       sweeps do not yet.
     - None yet.
   * - E6
     - The disabled part draws the whole 50 uA reference from VDD.
     - minor
     - Open. The datasheet gives the disabled VDD current with the
       reference included; opening the reference path on EN is later work.
       The limiter's PTAT cell stays biased when disabled, so that its
       npn13G2 devices never rest at zero current.
     - ``quiescent`` at every corner (own row ``iq_off``).
   * - E7
     - The supplies are ideal: no decoupling on VDDPA and no package.
     - minor
     - Open. A bench with bond-wire inductance and on-chip decoupling is
       later work.
     - None yet.
   * - E8
     - P1dB is read against the gain at -21 dBm, below the peak of the
       class-AB expansion.
     - minor
     - Open. The datasheet is to give it against both references.
     - None yet.
   * - E9
     - The review found that the pending row ``tool_probe_names`` holds.
     - minor
     - Kept as written; ``make probe`` serves the schematic.
     - ``signoff/pending``.
   * - G1
     - A boost driven by the swing is on at 10 dBm at every supply, which
       costs 1.3 to 1.6 points of drain efficiency.
     - serious
     - Open, with the boost (E1). The limiter adds nothing to CGH below its
       threshold.
     - ``hp_sweep`` at typical and fast_cold with CGH printed, once the
       boost is built.
   * - G2
     - A limiter referenced to VDD holds the wrong voltage, since the off LP
       cascode node sits 0.75 V below VDD at fast_cold and 0.95 V at ss,
       1.65 V and -20 C.
     - serious
     - The threshold sits on MRP, an sg13_hv NMOS at the LP CG's length
       with its gate and drain at VDD, whose source follows the off LP
       cascode node over process and temperature.
     - Own rows ``hv_stress_slow_cold`` and ``lv_stress_slow_cold``;
       ``stress`` at ss_cold_high (ss, 1.65 V, -20 C) in ``make
       crossings``.
   * - G3
     - A threshold of diode-connected MOS moves about 0.6 V from ff to ss,
       the same way as the node.
     - serious
     - The offset above the replica is k VBE of the npn13G2 QR plus a PTAT
       drop, set by the rppd ratio RGA/RGB, so it moves with neither the
       MOS threshold nor the resistor corner.
     - ``stress`` at fast_cold and slow_cold in CI, and at ff_wcs_cold and
       ss_cold_high in ``make crossings``; ``limiter`` at fast_cold.
   * - G4
     - A DC rectifier into CGH conducts from the taps when CGH is at 0 V,
       0.4 to 0.5 mA from VDDPA when disabled.
     - serious
     - No rectifier feeds CGH. The limiter senses the taps through MIM
       dividers and only sinks CGH; the boost is to be AC-coupled. The row
       on the disabled VDDPA current stands now, so that the boost meets
       it.
     - Own row ``vddpa_off`` (at most 1 uA) in ``quiescent`` at every
       corner.
   * - G5
     - Eight VSWR phases and ten limiter samples as whole stress runs would
       add 70 to 200 CPU-minutes to CI.
     - serious
     - Both are make targets with recorded results (``make vswr``, ``make
       stress-mismatch``, ``make steps``). CI runs the worst phase on the
       ``vswr`` bench and the threshold's mismatch on the short
       ``limiter`` bench.
     - The CI time, printed by ``.ci/run``.
   * - D1
     - Documents overstated HP: a pre-limiter drive for 10 dBm, a
       pessimistic staircase, H2 on the extracted core only, efficiency
       misses at 1.65 V left out.
     - minor
     - Each statement corrected with its run.
     - None; documents only.
