Design review
=============

The plan was reviewed before design work, and again later from a second reading of the plan and
the specification. Each finding below names the case that fails, how serious it is, what we
changed, and the testbench or run that now covers it. Rows R1 to R10 come from the first review,
rows S1 and S2 from the second.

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
     - The model's filter element will use I = I_off * (1 - exp(-V/V_T)).
     - Not built yet: the model is on the pending list.
   * - R7
     - At slow the filter pole is near 2e-4 Hz, below the sweeps, so the model would be fitted by
       extrapolation.
     - low
     - The model will take I_off from a DC sweep at each corner, and ``psrr`` starts at 1 uHz.
     - ``psrr`` sweeps from 1 uHz; the model part is pending.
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
     - ``restart`` at every corner: supply steady, PB held at VDD and NB at VSS at t = 0, row
       ``restart`` requires VCORE in 0.63 to 0.77 V after 200 us.
   * - S2
     - The production procedure reads VREF, but VREF may carry only a MOS gate and TEST carries
       only current, so a tester had no way to read VREF.
     - medium
     - Mode 11 (TM_BYP and TM_ITAP both high) switches VCORE onto TEST through a transmission
       gate and turns the current tap off. In bypass VCORE equals VREF. Cell 3 alone has about
       25 kohm of output resistance, so the tester's 10 Mohm moved the reading by 0.25 %. In mode
       11 a copy of cell 3, four times wider at the same current density, is switched in parallel
       with it, which brings the output resistance near 5 kohm (estimated from 1/gm) without moving VCORE.
     - ``readout`` at every corner with 50 pF and 10 Mohm on TEST, rows ``read_error`` and
       ``read_settle``; ``loops`` gives the phase margin of cell 3 with its boost in mode 11.
