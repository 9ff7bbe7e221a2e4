Design review
=============

The plan was reviewed before design work, and again later from a second reading of the plan and
the specification. Each finding below names the case that fails, how serious it is, what we
changed, and the testbench or run that now covers it. Rows R1 to R10 come from the first review,
rows S1 to S8 from the second, rows S9 to S16 from a third, of the signed-off design and the
plan beyond the specification (wake block, trim, logic supply), rows S17 to S25 from a fourth,
of the wake block on slow ramps and after dips, TC after trim, the crossings and power-down, and
row S26 from a fifth, of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A k/N divider of diode-connected PMOS runs deep below threshold. At slow its tap sits behind
       1e10 to 1e12 ohm, so VDIV takes milliseconds or longer to settle and bypass cannot reach it.
     - high
     - The divider is a ladder of 35 equal rhigh units (13.6 Mohm, about 50 nA) tapped at k = 24.
       The tap resistance is 2.9 Mohm.
     - ``settle`` prints ``vdiv_settle_us`` at every corner; ``startup`` and ``restart`` at slow.
   * - R2
     - The bypass slew was underestimated, and a PMOS-only bypass switch in the VCORE well has too
       little drive at -20 C, so settling in bypass misses 50 us.
     - high
     - Cell 3 has a 3.5 uA tail (2.6 uA at slow). The bypass is a transmission gate whose NMOS
       carries the charge. Settling is taken against the bypass operating point.
     - ``settle`` prints ``settle_us``, ``slew_us`` and ``switch_peak_ua`` at every corner.
   * - R3
     - The beta-multiplier's loop is positive with a gain below one, so it has no crossover and no
       phase margin.
     - medium
     - Phase margin is reported for the three PTAT cells only. The bias loop prints its gain, and
       the phase-margin code raises where there is no crossover.
     - ``loops`` (``pm_deg`` for each cell, and again for cell 3 in mode 11, ``bias_loop_gain``);
       pytest cases for a second-order loop and for a loop of gain 0.3.
   * - R4
     - With k/N = 0.6 the zero-TC output is 0.655 V, and forcing 0.70 V through K alone costs
       about 200 ppm/C. At 0.5 uA the npn also runs below the card's fitted V_BE range.
     - medium
     - The npn runs at about 1 uA and the ladder ratio is 24/35. Each cell gives about 82 mV.
     - ``dc`` and ``tc`` at typical (``main_typical``, ``tc_stretch``).
   * - R5
     - At fast the filter capacitor is 36 pF, so kT/C at 105 C is 12 uV, and a subthreshold PMOS
       divider would add more noise on top.
     - low
     - The noise budget uses 36 pF and needs R_F of at least 4.4e8 ohm at fast. The ladder adds
       little noise.
     - ``noise`` at fast prints its top contributors in its post log.
   * - R6
     - A cut-off PMOS passes at most its off current, so wake-up from zero takes 20 to 35 time
       constants rather than five, and a linear RC model is far too optimistic.
     - medium
     - The model's filter element is I = I_off * (1 - exp(-V/V_T)), with V_T fitted to the swept
       current and I_off set to keep the transistors' time to charge C_F.
     - ``make wakeup`` (outside CI): a 50 s transistor transient at fast from zero gives 28.38 s
       with the 90 um filter device, the model 29.37 s (+3.5 %, limit 10 %), recorded in
       doc/wakeup.md. The review's 0.5 s
       transient would end long before VREF settles with the drawn filter.
   * - R7
     - At slow the filter pole is near 2e-4 Hz, below the sweeps, so the model would be fitted by
       extrapolation.
     - low
     - The model takes I_off from a DC sweep of the filter and the test-mode block at each corner's
       own temperature, and ``psrr`` starts at 1 uHz.
     - The ``model`` bench at every corner; it stops when a parameter has no simulation behind it
       or the corner's temperature has no sweep (``tests/test_fit.py`` covers the first). ``psrr``
       and the model's supply fit sweep from 1 uHz.
   * - R8
     - VREF's only DC path at slow is 1e-15 to 1e-14 S. A failed .op silently becomes a short
       transient in which VREF has not moved, and an rshunt would itself pull VREF by millivolts.
     - medium
     - No bench uses rshunt or gshunt. Every bench that reads an operating point fails when ngspice
       fell back to its transient operating point. The filter capacitor is placed with its top
       plate at VSS, which keeps the .op solvable (see the failure notes).
     - ``dc`` and ``pins`` at slow; ``pins`` prints ``vref_minus_vcore_mv`` beside
       ``leak_times_rf_mv``.
   * - R9
     - The tap was compared with the npn's current, which is another copy at another drain voltage.
     - low
     - ``track_pct`` is taken against the beta-multiplier's own branch current.
     - ``itap`` at every corner prints ``track_pct``, with the branch current ``ib_ua`` and the
       npn's current ``inpn_ua`` beside it.
   * - R10
     - Cell 1's input is 0.42 to 0.50 V. An NMOS pair on an NMOS tail there leaves under 0.1 V on
       its tail at slow.
     - medium
     - Every cell uses a PMOS pair on a PMOS tail, with the pair's well tied to the tail.
     - ``dc`` prints ``tail1_v`` (source-drain voltage of cell 1's tail) at every corner.
   * - S1
     - Both start-up transients begin with a 10 us ramp from zero. The ramp's displacement current
       can start the bias loop by itself, so a start-up branch that is too weak would still pass.
     - medium
     - The start-up latch drags PB down while NB is low, and needs no supply edge.
     - ``restart`` at every corner: the part powers up with PD high, so PDH holds PB at VDD and
       NB at VSS while the supply settles, and PD falls 70 us after VDD has settled, with no
       supply edge. Row ``restart`` requires VCORE in 0.63 to 0.77 V 50 us after PD falls, before
       the wake pulse, and ``restart_wake`` VREF within 0.05 % of VCORE 1 ms after it. The post
       fails if the loop ran before PD fell or if the wake pulse began before VCORE is read. An earlier deck held PB and NB with ``.ic`` for the operating point, which at
       typical and slow ended in ngspice's transient fallback with the loop already running
       (doc/failures.md, "Restart deck began with the loop running").
   * - S2
     - The production procedure reads VREF, but VREF may carry only a MOS gate and TEST carries
       only current, so a tester had no way to read VREF.
     - medium
     - Mode 11 (TM_BYP and TM_ITAP both high) switches VCORE onto TEST through a transmission
       gate and turns the current tap off. In bypass VCORE equals VREF. The tester reads TEST with
       a meter of at least 1 Gohm, because cell 3 has about 25 kohm of output resistance (see S3).
     - ``readout`` at every corner with 50 pF and 1 Gohm on TEST, rows ``read_error`` and
       ``read_settle``; ``loops`` gives the phase margin of cell 3 in mode 11.
   * - S3
     - A read boost (a copy of cell 3, four times wider, switched in parallel with it in mode 11
       for a 10 Mohm voltmeter) added its own offset to the reading. Over 20 mismatch draws at
       typical the read error spread from -0.217 % to +0.111 %, and 9 draws missed 0.1 %. The
       read_error row had been judged without mismatch.
     - high
     - The boost is removed, so nothing in the core changes between modes. The tester's meter on
       TEST in mode 11 is at least 1 Gohm with 50 pF (a PMU forcing zero current). The read path
       (cell 3's 25 kohm, the switch and a 50 kohm resistor that limits the pad's inrush) then
       costs about 0.01 %.
     - ``readout`` at every corner; row ``read_error_mismatch`` holds every one of 40 mismatch
       samples at typical within 0.1 %.
   * - S4
     - Leaving mode 11 dragged VCORE below ground. When the boost turned off, its tail and well
       under about 45 pF of gate fell to zero in 0.3 us, and VREF discharged into VCORE through
       the filter PMOS. VREF stayed 80 to 136 mV low for minutes to days.
     - high
     - Removed with the boost (S3). Nothing that stays switched between modes swings a large
       capacitance on VCORE.
     - ``modes`` at every corner runs 10-11-01-00 and 10-11-00 from power-up, and a third copy
       through every other change between the four modes; row ``mode_exit`` holds VREF 50 us
       after each copy's last change within 0.1 % of its normal-mode value, and the post prints
       the lowest VCORE after each exit.
   * - S5
     - A supply dip through zero collapses VCORE, turns the filter PMOS on with VREF as its source
       and leaves VREF near one threshold above VCORE. A 20 us dip to 0 V at typical left VREF at
       0.5686 V 300 us later. Only the cut-off current recharges it afterwards.
     - medium
     - No circuit change within the specification. After any power-up or dip below about 1 V the
       system sets TM_BYP for 50 us, as the README states. The dip bench shows that a dip to
       0.6 V also leaves VREF 9 mV low at typical (0.6930 V against 0.7024 V), so the rule covers
       it too.
     - ``dip`` at every corner (20 us dips to 0.6 V and to 0 V), row ``dip`` on VCORE 300 us after
       the dip; VREF after the dip is printed.
   * - S6
     - The start-up latch was thought to be armed at power-up only, so a dip that stops the bias
       loop with VDD up would not recover.
     - none
     - The latch's Y node follows VDD down and re-arms it. In the review's own runs, dips to 0.9,
       0.8, 0.7, 0.6 and 0 V at typical and slow recovered VCORE within 5 us of the dip's end.
     - ``dip`` and ``restart`` at every corner.
   * - S7
     - The corners had been run only at the three corners of the specification, not at the
       crossings that its ranges allow (slow and cold at high supply, fast and hot at low supply,
       passives against the MOS corner).
     - low
     - ``make crossings`` runs the benches once at six crossings, outside CI, and records every
       figure and miss in ``doc/crossings.md``.
     - ``make crossings``; its generated record ``doc/crossings.md``.
   * - S8
     - The current tap is one 8u/8u PMOS against the bias unit. Over 20 mismatch draws at typical
       the tap error reached 1.88 %, within 3 % but judged only without mismatch.
     - low
     - Kept at one bias unit, since 40 samples stay within 3 %.
     - Row ``itap_mismatch`` holds every one of 40 mismatch samples at typical within 3 %.
   * - S9
     - A real LDO with a thin-oxide (sg13_lv) input pair draws about 0.2 pA of gate current at
       0.7 V, which the filter cannot source, and VREF settled 22.5 mV low at typical.
     - medium
     - The load must be a thick-oxide gate. The datasheet gives the largest DC gate current that
       keeps VREF within 0.1 % at each corner and the thin-oxide figure, and the README lists it
       as a known limitation.
     - ``lvload`` at every corner, an sg13_lv pair on VREF from the 1.2 V supply; its shift is
       printed by the reported row ``lvload_shift``, which gates nothing.
   * - S10
     - Normal mode needed the system: without a TM_BYP pulse after power-up the wake-up took hours,
       and a 20 us dip to 0 V left VREF at 0.564 V (typical) for as long.
     - high
     - The wake block closes the bypass by itself for T_W after every power-up and dip.
     - ``powerup`` at every corner and on 40 mismatch samples (rows ``powerup``,
       ``powerup_mismatch``, ``wake_pulse``, ``wake_pulse_mismatch``); ``dip`` at every corner
       (``dip_recovery``). Slow ramps of 1 and 10 ms in ``make crossings`` (doc/ramps.md): met at
       slow, missed at fast (VREF 0.15 % and 1.2 % below VCORE), which the datasheet answers with
       TM_BYP held through a slow ramp.
   * - S11
     - When VDDD decays slowly with a code loaded, the level-shifted lines change at their own
       times, and a one-shot fired on TV alone can end before the last bit arrives.
     - medium
     - The wake block restarts T_W on a change of any of T<5:0> and TV, one change detector a
       line, so the pulse counts from the last change. The VDDD-presence gate that drops all seven
       lines together comes with the level shifters.
     - The supplies and supplies_cycle benches at every corner: VDDD before and after VDD, a code
       loaded, VDDD off and on again, and a 1 ms VDDD decay with code -21 loaded. In the CI run of
       4f0bbd0 the lines at the ladder matched the code in force after every event, every line fell
       together, VREF was within 0.0016 % of VCORE 1 ms after each event, and a line stayed high
       for at most 11.6 us (slow, 1.62 V) after VDDD fell below 0.1 V.
   * - S12
     - A BYPW that rises when VDD falls below V_DIP closes the bypass during the dip, so VREF
       follows the collapsing VCORE down. A row on VREF 300 us after the dip would miss it.
     - medium
     - BYPW is low while the block is armed and rises only once the loop runs and VDD is back above
       V_DIP. Our own first cut also showed that a dip to 0.6 V leaves the logic too little supply
       to arm, so the timer kept its state and no pulse followed (VREF 1.3 % low at typical, 1.8 %
       at slow). A dip memory now arms the block after any dip deep enough to stop the bias loop.
     - ``dip``, ``dip_shallow`` and ``dip_hold`` at every corner, dips to 1.4, 1.2, 1.0, 0.6 and
       0 V: ``dip_hold`` (lowest VREF inside the three shallow dips, 20 ns steps) and
       ``dip_recovery`` (VREF 300 us after each). The planted fault ``wake_pulse_in_dip`` (BYPW
       from the timer alone) fails ``dip_hold``.
   * - S13
     - With kT/C of 12 uV at fast and the filter corner near 0.12 Hz, in-band noise at fast stays
       near 10.5 uVrms. Under 5 uVrms needs R_F of at least 4.5e11 ohm at fast.
     - low
     - The filter PMOS is 0.3u/90u, 7.5e11 ohm at fast with 0.7 mV across it. The kit's junction
       models are silent at zero bias, and at fast the bypass switch's junctions on VREF conduct
       more than the filter, so the noise bench gives 3.75 uVrms at fast while the Verilog-A model,
       which gives the swept element its thermal noise, gives 5.8 uVrms (CI run of ad0b669).
     - ``noise`` at fast with its contributors; stretch row ``noise_goal`` (5 uVrms); ``pins`` at
       fast.
   * - S14
     - Since the core was drawn, the junction of each PTAT pair's n-well on the substrate was in
       neither the extraction nor the models, so phase margin and PSRR were simulated without it.
       The loops bench also still opened the schematic PTAT cells, not the extracted ones.
     - low
     - ``layout/wells.py`` adds each pair well's junction, from the drawn area and perimeter and
       the kit's n-well values, to Magic's netlist of ptat, which signoff then simulates. The
       loops bench opens the extracted ptat at each feedback gate.
     - ``loops`` and ``psrr`` at every corner (rows ``stability`` and ``psrr``).
   * - S15
     - CI took 46.5 minutes on a clean clone, with 236 CPU minutes, because the modes bench ran
       three copies of the whole circuit in one deck with a 10 ns step limit over 580 us.
     - high
     - The three sequences run as three decks in parallel with 200 ns steps, the readout bench
       takes 200 ns steps, start-up, restart and settle take 100 to 200 ns, and the dip bench is
       split in two. CI prints its wall and CPU time.
     - CI on a clean clone of ad0b669: 9.4 minutes of wall time on 8 cores and 56.6 CPU minutes,
       printed by .ci/run. With the trim (about 240 more transistors in every deck) CI on a clean
       clone of 4f0bbd0 took 15.7 minutes and 98.3 CPU minutes, above the 80 aimed for. With
       the trim register, its benches and the stock flow, CI on a clean clone of d9db76e took
       17.6 minutes and 99.0 CPU minutes, a second run, of 817091a, 21.4 minutes and 118.2
       CPU minutes, and a run of fd38c58, with a reset added to the load bench, 17.8 minutes and
       97.5 CPU minutes. With PD, the feed DAC, the rise sense and their benches, a run of 69c06ea
       took 53.5 minutes and 258.9 CPU minutes, over the 30 minutes aimed for. The supplies_cycle
       deck went back to ngspice's Sparse solver, the shallow dips got a 20 ns deck of their own
       for the dips themselves and 200 ns steps after them: CI on a clean clone of 33d4ea6 took
       24.6 minutes and 154.4 CPU minutes, one of 595df61, with the present restart deck, 27.1
       minutes and 172.9 CPU minutes, and one of fd868f8, with the rise sense's larger devices and
       the later quiescent-current window, 27.5 minutes and 178.1 CPU minutes (README, "Results").
       The wall time is met with little margin; the CPU time is still above the 80 minutes aimed
       for, which leaves a two-core machine about 90 of its 120 minutes.
   * - S16
     - TC is judged without mismatch, and a k/N trim of up to 2.5 % moves it by up to 60 ppm/C.
     - medium
     - The trim bench runs the production trim on every part and sweeps VREF from 105 to -20 C at
       the chosen code, on 40 mismatch samples at typical and 40 at the slow corner's process, with
       a row at 100 ppm/C on each.
     - CI run of 4f0bbd0: at most 50.1 ppm/C at typical and 87.3 ppm/C at the slow corner's
       process. On the schematic of ctat, whose mismatch draws differ from the extracted
       netlist's, one slow sample of 40 (untrimmed 2.44 % high, code -29) reached 109 ppm/C, so
       the margin is thin (doc/failures.md).
   * - S17
     - Slow supply ramps at fast. The one-shot tripped at a fixed V_DIP of 1.04 V (fast) to 1.46 V
       (slow) and ran for T_W, so on a 1 ms ramp at fast it ended at VDD 1.25 V and on a 10 ms ramp
       at 1.04 V, while VCORE was still 0.15 % and 1.2 % low. VREF then stayed that far off for
       hours, and the datasheet asked the system to hold TM_BYP through a slow ramp.
     - high
     - A rise sense on VDD (a PMOS diode on C_S against a bias copy) clears the timer while the
       supply still rises faster than about 100 V/s, so T_W counts from the end of the ramp.
     - ``ramp_1m`` and ``ramp_10m`` at every corner in CI (rows ``ramp_1m``, ``ramp_10m``: VREF
       against VCORE 1 ms after the ramp); 100 ms ramps and 12 mismatch samples of the 10 ms ramp
       at slow and fast in ``make crossings`` (doc/ramps.md). There 2 of the 12 samples at fast
       passed the ramp unseen while the sense's diode and copy were 4u/2u; at 8u/4u all 12 ended
       their pulse after the ramp. A 100 ms ramp is slower than the sense's threshold, and the
       pulse ends while VDD still rises (doc/ramps.md); the datasheet asks such a system to hold
       TM_BYP until its supply has settled.
   * - S18
     - TC after trim at the slow corner's process has a tail: on a draw that CI never uses, 40
       samples at slow ran from 23.2 to 93.3 ppm/C after the trim, and 87.3 on CI's own draw. A
       k/N step scales the CTAT term, so it turns errors that are not CTAT into TC.
     - medium
     - The trim split (``make split``, doc/trim_split.md) and a paper trim of the same samples
       showed the errors to be mostly PTAT. The npn13G2's feed is a binary current DAC on the trim
       code, so each code moves V_BE by a PTAT amount along with k/N, and a divider takes the k/N
       share of a step to 0.6 of a segment. Rows on 40 samples at every corner hold TC after trim
       to 60 ppm/C.
     - ``trim`` on 40 samples at typical, slow and fast (rows ``trim_tc_mismatch``,
       ``trim_tc_mismatch_slow``, ``trim_tc_mismatch_fast``, ``trim_error_mismatch*``);
       ``make trim-draw`` on seed 2. ``signoff sim`` runs on the extracted core: at most 42.6
       ppm/C on CI's seeds and 50.3 ppm/C on seed 2, both at slow.
   * - S19
     - ``make crossings`` had failed since the trim: the crossings gave their corners no vddd, so
       every bench stopped on "Undefined parameter [vddd]". With vddd the restart deck at typical
       with bcs passives stopped on "timestep too small" at ctat's npn13G2 4.4 us into the run.
     - medium
     - Every crossing sets vddd at the nearer end of its range (1.08 V with ss, 1.32 V with ff,
       1.2 V at tt). The restart deck takes the tighter tolerances of the other transients from a
       dead core (abstol 1e-14, vntol 1e-7, chgtol 1e-16), and so do the start-up and mode-11
       decks, which stopped at other crossings. The restart deck now holds the loop with PD
       through power-up (S1), and make crossings writes both records before it reports a failure.
     - ``make crossings`` on fd868f8, recorded in doc/crossings.md and doc/ramps.md: every row
       met at all six crossings, and the 1 and 10 ms ramps met at slow and fast, the 10 ms ramp
       on 12 mismatch samples at each too. The 100 ms ramps miss the ramp rows' 0.05 % (S17).
   * - S20
     - Leaving PD would not restart the bias loop if PDH only pulled PB to VDD and NB to VSS: the
       start-up latch keeps its run state (Y high, X low), xs3 never pulls PB down, and the loop
       waits on leakage.
     - high
     - PDH also arms the latch (X high, so Y low) and opens a switch in series with xs3 only, so
       that xs3 drags PB down the moment PDH falls.
     - ``pd`` at every corner from a settled part (rows ``pd_resume``, ``pd_wake``); the planted
       fault ``pd_latch_not_armed`` fails ``pd_resume``.
   * - S21
     - The wake block did not see PD. With the tails off VCORE collapses and VREF follows it down
       through the filter PMOS, while C_T keeps its charge and BYPW stays low, so VREF would recover
       through R_F alone, in hours.
     - high
     - PDH is a port of the wake block and empties its dip memory, so the block is armed through
       power-down (C_T and the settling delay cleared, BYPW low) and gives a full pulse once the
       loop runs again.
     - ``pd`` at every corner (row ``pd_wake``: VREF against VCORE 1 ms after PD falls).
   * - S22
     - A sense of dV/dt that catches a 10 ms ramp (162 V/s to 1.62 V) would also fire on ripple:
       10 mV at 2.6 kHz has that slope. BYPW would never fall, and VREF would carry VCORE's
       unfiltered noise.
     - medium
     - The rise sense trips only once VDD has risen by about n * V_T * ln(4/3), some 10 mV, faster
       than its threshold, so 10 mV of ripple peak to peak (5 mV either way) never trips it.
     - ``ripple_10k`` and ``ripple_1m`` at every corner: a settled part with 10 mV peak to peak of
       ripple, BYPW low from 650 us on (rows ``ripple_10k``, ``ripple_1m``).
   * - S23
     - A pull-down on PD, copied from the test pins, would conduct in power-down itself: about
       0.25 uA with its gate on VDDD, against a budget of 20 nA.
     - medium
     - PD has no pull-down or keeper. The SoC drives it like RST_N, and with VDDD off the presence
       detector holds PDH low.
     - ``pd`` at every corner (rows ``pd_vdd``, ``pd_vddd``, and ``pd_budget`` at typical).
   * - S24
     - C_F's four 82u by 82u cap_cmim plates (6724 um2 each) exceed the kit's largest MIM device,
       5625 um2 (MIM.g), so the filter could not be drawn clean from today's netlist.
     - low
     - Six plates of 67u by 67u, changed in the netlist when the filter is drawn. That belongs to
       the drawing of the remaining blocks, which follows this revision, so it is still open.
     - DRC of the drawn filter, once it is drawn; nothing covers it yet.
   * - S25
     - After a dip that armed the wake block, BYPW rose as soon as the loop ran, so VREF followed
       VCORE's recovery overshoot: +1.53 % at typical after a 20 us dip to 1.2 V and +4.05 % at fast
       after one to 1.0 V. No row looked at VREF between the dip's end and 300 us after it.
     - medium
     - A settling delay of about 25 us, cleared with the timer by ARM and by the rise sense but not
       by a code change, holds BYPW low while the core recovers.
     - ``dip_shallow`` at every corner (row ``dip_excursion``: the largest excursion of VREF from
       its value before each dip, from the dip's end to the check 300 us later).
   * - S26
     - With BYPW high VREF is VCORE, with VCORE's supply rejection and noise; ripple stays on C_F
       when the pulse ends.
     - medium
     - The datasheet asks for a quiet supply while the pulse runs.
     - Nothing: psrr and noise start with BYPW low.
