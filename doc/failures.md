# Design failures

Each entry is a failure met while building rebref, with its cause and the fix. The runs are
simulations under `signoff sim` or `signoff run`, on the schematic up to the entries on the drawn
core, and DRC, LVS and extracted simulations from there on.

## First TC of 260 ppm/C

The first PTAT stack rose by 1.036 mV/K against a scaled V_BE falling by 1.33 mV/K, so the box TC
at typical was about 260 ppm/C. The cell ratios had been set from the ideal n*V_T*ln(K) with the
wrong n. We set the ladder to k/N = 24/35 and the pair ratios to 3.24 (cells 1 and 2) and 7.14
(cell 3). The TC at typical is now 13 ppm/C.

## Filter operating point did not converge

With the MIM top plate (and its 55 mohm series resistance in the kit's model) on VREF, the .op of
the 1e11 ohm VREF node was ill-conditioned and failed. The filter capacitors are now placed with
the top plate on VSS and the bottom plate on VREF.

## Noise analysis

The .noise operating point ran out of iterations at the default limit, so the configuration sets
itl1=1000. The noise input source also needs an ac value, or ngspice refuses the analysis. The
per-device totals that ngspice prints for OSDI devices did not add up to the output total, so the
bench integrates the onoise density itself (`measure/noise.py`).

## Loop gain of cell 3

Voltage injection alone gave a wrong loop gain for cell 3, because the large gate of its xm2
(about 2500 um2) loads the injection point at high frequency. The loops bench now uses
Middlebrook's voltage and current injections.

## Current tap read as 200 %

The first itap post took i(vtest) with the wrong sign, so TEST current against the bias current
came out near 200 %. The post now counts current that the pad sources as positive and fails when
the tap current is not positive.

## Restart bench fell back to a transient operating point

The restart bench released the bias loop from PB at VDD and NB at VSS, but at slow the .op with
only those two nodes held fell back to ngspice's transient operating point, which the post rejects.
The bench now also holds the PTAT stack nodes, VCORE and VREF at zero in its .ic.

## VREF read on TEST off by 0.25 %

Mode 11 first switched VCORE onto TEST with nothing more. Cell 3, a follower, has an output
resistance of about 25 kohm (1/gm at 1.75 uA a side), and the tester's 10 Mohm draws 70 nA, so
the reading was 0.23 to 0.30 % low against the 0.1 % row. The fix is a copy of cell 3, four times
wider at the same current density, switched in parallel with it in mode 11. It took four tries:

1. The boost's tail sources were switched to VDD. At slow, VCORE fell to 0.35 V when mode 11
   began and was still falling 200 us later. PB was not probed. We read it as the 1800 um2 of tail
   gate kicking PB and stopping the bias loop, and the start-up latch, which does not re-arm while
   its Y node stays high, leaving it stopped.
2. One short tail (28u/1u) kept PB quiet, but ran the boost 27 % denser than cell 3. Its offset
   was larger and VCORE moved up by 1.1 mV in mode 11 (0.12 % at typical, 0.36 % at slow).
3. Exact tail copies were switched on their drain side. With the pair's source left floating the
   .op failed at slow. Holding that node at the cell's input let xm2, diode-connected on VCORE,
   leak 50 nA into cell 2's output at ff 105 C, which moved VREF by 11.6 mV in normal mode.
4. The boost now has its own output switch, and when off both its pair source and its output are
   held at VSS. The read error is 0.046 to 0.067 % and the read settles in 11 to 22 us.

The stopped bias loop in the first try shows a hazard that stays open. A disturbance that stops
the bias loop while VDD stays up is not recovered, because the latch is armed only at power-up.
No bench covers a supply dip yet (see the pending list).

## Loops bench without the read boost

The loops bench builds the PTAT stack from its cells so that it can open each feedback gate, and
at first it left out the read boost in normal mode. The boost's pair gates, accumulated while it
is off, put about 6 pF on cell 2's output and about 45 pF on VCORE (estimated from gate area), so the bench reported cell 3
crossing over at 3.2 MHz where the whole circuit crosses near 0.2 MHz. The bench now holds the
boost in both copies. The phase margins stayed above 70 deg.

## Read boost removed

The read boost of the previous entry failed under mismatch and at mode exits. Its own offset went
straight into the reading, and over 20 mismatch draws at typical the read error spread from
-0.217 % to +0.111 %, 9 of them beyond 0.1 %. When mode 11 ended, the boost's tail and well fell to
zero under about 45 pF of gate and dragged VCORE below ground, which left VREF 80 to 136 mV low
for minutes or longer. The boost is gone. The tester reads TEST in mode 11 with a meter of at least
1 Gohm, so cell 3 alone drives the reading, and nothing in the core changes between modes.

## Read-out stopped on a small timestep

With the boost gone, one of 40 mismatch samples of the readout bench stopped at 100.04 us, just
after TM_ITAP rose, with 'timestep too small' at the npn13G2. The read switch puts the meter's
50 pF, still at 0 V, onto VCORE, and the step control lost the edge. Holding the transient's step
to 10 ns let the same sample run through (13.8 s for the run), so the bench now sets that limit.

## Mode and dip transients stopped at the isolbox

The modes bench at fast and the dip bench at slow stopped on 'timestep too small', and so did the
modes bench at tt with bcs passives in the first crossings run, even with 10 ns steps. Both stopped
where the isolbox under the bypass NMOS, whose p-well is on VREF and whose isolation is on VCORE,
was forward-biased: entering mode 11 drags VCORE down while VREF holds on C_F, and a dip to 0 V
does the same. The kit's diode model of that junction has a step in its sidewall charge (about
8e-17 C, at 0.40 V forward at -20 C and 0.28 V at 105 C), and the step control could not pass it.
On the diode alone the charge is smooth with cjsw=0. The modes bench holds its steps to 10 ns, as
the readout bench does, and the dip bench, where only a few nA move VCORE during the dip, takes
steps of up to 100 ns. Steps of 5 to 50 ns still stopped there at slow. The cause at mode changes
was removed in the circuit (next entry), and the step limits stay.

## LDO load kept its bias through a dip

The bench's LDO input pair took its tail from an ideal 1 uA source on its own supply, which kept
running while that supply was at 0 V during a dip, so the pair's nodes floated with no supply under
them. One crossings run of the dip bench, at ss, 1.98 V, -20 C, stopped on 'timestep too small' at
the LDO supply. That run may have used the dip deck from before its step limit was set, and the
deck as it is now passed there with the old load too. The bench mirror is now fed by 1.25 Mohm of
rhigh from the LDO supply anyway, so the load's bias collapses with the supply as the LDO's own
would.

## Entering mode 11 pulled VCORE to near zero

With the read switch alone between VCORE and TEST, the meter's 50 pF, still at 0 V, took VCORE
from 0.70 V to about 0.04 V within a nanosecond at fast, and VREF, held on C_F behind the bypass,
was left up to 0.66 V above it. That forward-biased the isolbox (the previous entry's numerical
trouble at mode changes came from there), and it dragged VREF, the LDO's input, down to about
0.34 V at typical for some 20 us. A 50 kohm rppd resistor now sits between the read switch and
TEST, so the pad draws at most about 14 uA. The isolbox then stays within 74 mV of zero bias at
slow (40 mV at fast, 51 mV at typical with bcs passives) in the modes bench, the read error at
slow is 0.010 % and the read settles in 29 us. With 100 kohm the read took 41 us at slow, too
close to 50 us.

## Core layout: supply leads that missed the tie strip

The first ctat layout failed LVS twice. The VDD lead to the right of the feed row began at the
edge of the ntap1 strip's Activ, but the PCell's Metal1 stops 0.08 um short of that edge, so the
leads did not touch (DRC also flagged the 0.08 um notch as M1.b), and the feed's wells and sources
were a net of their own. Then the ptap1 strip over the ladder ended 0.2 um before the Metal1 that
joins it to the bottom strip, so the top strip and a dummy resistor reached VSS only through the
substrate. Both leads now overlap the strips' Metal1, and the same inset caught the tie-to-tie
links of the cell 3 pair rows later, which now run over the strips' ends.

## Core layout: mirror drawn twice as wide

The mirror of cells 1 and 2 is drawn with two fingers to keep its Activ within 20 um of the
substrate tie (LU.b). The first script took the finger width as the device width and drew 40u/6u
units, which LVS reported as W = 80 against 40 in the schematic. The row function now takes the
width of one finger and gives the PCell the whole width.

## Core layout: cell 3's pair in one row

Cell 3's 57 pair units, drawn with 12.5 um fingers for the n-well tie distance, made a row 345 um
long, twice the width of everything else, and the block covered 57,735 um2. The pair is now three
rows of 19 in one n-well, a 2-D centroid about the middle unit, and the block covers 30,936 um2.

## Supply dip stopped at the isolbox on the extracted core

With ctat and ptat extracted, the dip bench at slow stopped on 'timestep too small' at 28.8 us,
during the dip to 0 V, with steps of at most 100 ns. Steps of 20 and 50 ns stopped there too.
Switching the npn13G2's self-heating off in the extracted netlist made no difference. Steps of up
to 200 ns pass at all three corners, and VCORE recovers as on the schematic (0.7064 V at slow).


## Model noise came out white

The first model put its core noise on an internal node through `I(hiss) <+ white_noise(...)`,
with a capacitor for the roll-off, and ngspice's .noise showed a flat density at every frequency
although the AC response of the same node had its pole. With every internal branch written
against VSS (`I(hiss, vss)`), the noise rolls off as it should. All internal nodes of the model
are now referred to VSS.

## Filter element from the filter block alone

The model's first filter element came from a DC sweep of the filter block, 2.6e-15 A of off
current at typical, which puts the pole at 4e-4 Hz. The whole circuit's VREF pole at typical is at
0.025 Hz. The difference is the isolbox under the bypass switch: ngspice puts its default gmin of
1e-12 S across each of its diodes, about 6e-12 S from VCORE to VREF in all, far more than the
devices conduct at typical and slow. The model's sweep now holds the filter and the test-mode
block together, since the open bypass switch also conducts, and runs with gmin at 1e-18 S, so that
the model follows the devices and not the solver.

We tried the lower gmin on the benches as well. With 1e-18 S we ran every bench but modes and dip
(stopped once the answer was clear), and at slow the pins bench fell back to ngspice's transient
operating point. It did so with 1e-15 and 1e-16 S too, and with 1e-15 S the temperature sweep at
slow derailed (VREF 0.065 V at 105 C). This is the ill-conditioned VREF node of design review R8,
so the benches keep the default gmin. That conductance makes the bench noise at typical and slow
pessimistic (1.20 against 0.47 uVrms at typical with gmin at 1e-18 S) and the leakage shift
optimistic. A single operating point at slow with gmin at 1e-18 S put VREF 0.20 mV below VCORE
(0.028 %), against 0.2 uV with the default, still within the 0.1 % row.

## Filter law with the thermal voltage

With V_T = kT/q the law I = I_off * (1 - exp(-V/V_T)) missed the swept current by a factor of 7
to 12. Two things do not follow it. The bypass NMOS adds subthreshold current once VREF is within
about 0.15 V of VSS, and at slow the element is close to ohmic over the whole 0.7 V. The slope
voltage V_T is now fitted too, weighted by the time that a wake-up spends at each voltage, and
I_off is then set so that the time to charge C_F over the swept range equals the transistors'.
At fast the model's wake-up is then 12.3 s against 12.1 s on transistors.

## Model VREF wandered at cold

The model's temperature sweep in normal mode gave VREF up to 1.4 mV off its own law at -20 C in the
fast corner, with a different sign at each step. The filter element is VREF's only DC conductance
there, about 5e-16 S, and ngspice's DC solution does not hold such a node to better than a
millivolt. At slow the normal-mode operating point failed outright once the LDO input pair loaded
VREF, with ngspice naming the pair's internal gate node as singular. The model has no DC path into
VREF besides the filter element, so the temperature sweep now runs in bypass, where VREF equals
VCORE exactly as it does in normal mode. The normal-mode supply and noise analyses start from the
fitted VCORE with ngspice's pivot tolerance lowered to 1e-20, and leave the LDO pair out.

## Loop gain on the schematic PTAT cells

After the core was drawn, the loops bench still built the stack from the schematic subcircuits
ptat_stage and ptat_last, because a deck cannot open a loop inside the extracted ptat. `signoff`
replaces only the cell ptat, so the stability row was judged on the schematic cells, without the
wiring and without the pair wells' junctions, which had left the schematic with the other wire
loads. The loops bench is now a command that opens the extracted ptat at each cell's feedback
gates. Cell 3's margin at typical went from 90.6 deg on the schematic cells to 89.3 deg on the
extracted ones, and to 82.8 deg with the junctions.

## Pair well junctions refused in the extraction

The first extraction with the junctions put them in as cparasitic, as the schematics do for wire
loads, and `signoff` refused the file because cparasitic is no kit device, resistor or capacitor
there. The kit's isolbox junction (ddnwpsub) was refused too, as a subcircuit that the check does
not know. The junctions are now plain capacitors like Magic's own, with values from ddnwpsub's
capacitance parameters. `signoff extract` through a configuration that names its own extraction
writes that file instead of Magic's, and with the file missing it fails and leaves no netlist at
all, so only `signoff/rebref.toml` names it and `make layout` extracts through `signoff/ptat.toml`.

## Filter stack for the noise goal

To move the filter corner at fast below 0.01 Hz, R_F had to rise from about 3e10 to at least
4.5e11 ohm. A stack of sixteen 3 um PMOS in series, gates and well on VCORE, gave only 1.8e11 ohm
at fast (forced 0.70 mV apart, gmin at 1e-18 S). The junctions of the inner diffusions to the
VCORE well shunt the channel, so each added device gains less. One device 90 um long gives
7.5e11 ohm at fast, 2.8e14 at typical and 9.9e14 at slow, and its only junction on VREF is its
own drain at zero bias. The noise bench at fast went from 10.5 to 3.75 uVrms.

## Noise goal and the junctions on VREF

With the long filter device the noise bench meets the 5 uVrms goal at fast (3.75 uVrms, 2.87 with
gmin at 1e-18 S), but the figure leaves out the noise of the junctions on VREF. The kit's junction
models give shot noise 2qI, which is zero at zero bias, while a junction in equilibrium has the
thermal noise of its conductance. At fast those junctions conduct far more than the filter
channel. Forcing VREF 0.70 mV below VCORE at fast with gmin at 1e-18 S, the bypass PMOS's drain
(4u/0.4u) passed 4.2 fA, the isolbox under the bypass NMOS 2.1 fA and the filter PMOS 0.93 fA. The
whole node has about 1.05e-11 S, its corner with 36.4 pF is 0.046 Hz, and kT/C in band is then
6.3 uV. With the core's 2.3 uV that is about 6.7 uVrms at fast, above the goal. A longer filter
cannot help, because the test-mode junctions alone set the corner near 0.04 Hz. The goal needs
the junction conductance on VREF below about 1e-12 S at fast (2.3e-12 S for the whole node), which
means a much smaller bypass PMOS drain or none, and the smallest isolbox that holds the bypass
NMOS. That is a change of the test-mode block and is left open, and the goal is reported from the
bench as it is.

## Thin-oxide load held up by gmin

The first thin-oxide load bench solved two copies of the reference, one loaded by the sg13_hv pair
and one by the sg13_lv pair, with ngspice's default gmin. The lv pair draws about 0.46 pA at
0.70 V at typical, and VREF came out 62 mV low, where 0.37 pA over the 6e-12 S of gmin across the
isolbox balances it. That is the solver, not the circuit. With gmin at 1e-18 S the sg13_hv copy's
VREF node was singular at slow, and the operating point failed even through the transient
fallback. The bench now solves the lv-loaded copy alone at gmin 1e-18 S and takes the shift
against its own VCORE, which equals VREF in normal mode (row leak_shift). VREF then settles
240 mV low at typical, 410 mV at slow and 51 mV at fast, where the gate current has fallen to
what the junctions and the filter can pass.

## Modes bench held up CI

In a CI run on a clean clone the modes bench took 22 minutes at typical and about 45 at slow and
fast on the extracted core, long after every other bench had finished, and the whole run used 236
CPU minutes. The deck held three copies of the whole circuit over 580 us with steps of at most
10 ns, a limit set against the isolbox trouble at mode changes (see "Mode and dip transients
stopped at the isolbox") and kept after the 50 kohm read resistor had removed its cause. On this
machine, shared with other runs, the deck took 16 minutes at slow and 15 at fast.

Each sequence is now a deck of its own (`modes`, `modes_read`, `modes_sequence`), which runs only
until its reading at 200, 150 and 580 us. We ran them at slow and fast with step limits of 10, 50,
100 and 200 ns, 1 us and none (the full sequence at 10 and 200 ns, 1 us and none), and every run
went through. From 10 to 200 ns, VREF 50 us after the last change agrees with the old deck within
about 1 uV and the VCORE minima within 0.05 mV. With 1 us, VREF after 10-11-01-00 and 10-11-00 at
slow came out 2.2 to 2.7 uV higher, and without a limit 0.17 mV higher after 10-11-00. The decks
hold their steps to 200 ns and take 10 to 50 s each at the three corners.

## Wake pulse lost after a dip to 0.6 V

The first wake block armed itself from its supply comparator alone, with a capacitor from VDD to
SENSE to arm it at power-up, and a Schmitt trigger on the timer. In a 20 us dip to 0.6 V the
logic had too little supply to arm, the timer kept most of its charge, the Schmitt trigger kept
its state, and no pulse followed. The filter PMOS had pulled VREF 10 mV down during the dip, so
VREF stayed 1.3 % low at typical 300 us later. A plain inverter in place of the Schmitt trigger
mended typical, where the timer leaks back into VDD through its current source, but not slow, where
the timer held 1.2 V and VREF stayed 1.8 % low. The block now has a dip memory: a node charged to
VDD by a copy of the bias current, which follows VDD down in any dip that stops the bias loop,
and a PMOS that arms the block until the node has recharged.

## V_DIP above the supply under mismatch

With a 0.3u/15u PMOS diode and 4u/1u NMOS in the sense stack, V_DIP was 1.51 V at slow, and 6 of
40 mismatch samples at slow (`signoff sim signoff/rebref.toml powerup --corner slow --samples 40`)
never raised BYPW after the 1.62 V ramp. The stack now uses a 0.6u/12u PMOS diode and 8u/2u NMOS
devices, which put V_DIP at 1.44 V at slow, and every one of the 40 samples at slow starts the
pulse within 14 us of the ramp's start.

## Operating points after the wake block went in

The extracted ctat loses the schematic's selft=0 on the npn13G2, so its self-heating node was back.
The dip bench at fast then failed its operating point at that node. ctat is now simulated from our
own extraction, Magic's netlist with selft=0 restored (now in layout/ctat_pex.py). After that, every
operating point with TM_BYP high still failed from the solver's own start (settle, the loops
bench's mode-11 copy, the model's bypass sweep), with or without the wake block. The switch enable
SW = OR(BYP, BYPW) had the BYP PMOS on the supply side, and with TM_BYP high the node between
the two PMOS sat a threshold above SWB on subthreshold current alone. With BYPW's PMOS on the
supply side that node is held at VDD, and the operating points converge at once. The model's
bypass sweep at slow still failed at its first point, VREF held at zero, and now runs down from
0.8 V.

A clean-clone CI run then failed the pins bench at slow on the transient fallback. The same deck
converged or fell back depending on lines of its control block after the op, so convergence was
marginal. The wake block had a Schmitt trigger on SENSE and two gate stacks whose resting off
device sat at the bottom, each leaving an inner node on subthreshold current at DC. The Schmitt
trigger is now an inverter with hysteresis in current, and both stacks have the resting off device
on top. dc, pins, noise, psrr, settle, lvload and modes_read at the three corners then converged
without the fallback, and so did both variants of the pins deck at slow.

## Dip bench stopped at the recovery edge

With the dip memory's PMOS at 2u/0.4u, the dip bench at fast stopped on 'timestep too small' at
the supply source on the rising edge after the dip to 0 V, with steps of at most 200, 250 or
300 ns (150 ns passed). A 0.5u/2u device, which still outweighs the nanoamperes on SENSE, passes
with 200 ns at every corner.

## Model bench after the wake block joined the top cell

The model bench stopped at its first transistor deck once the wake block was in. The filter deck
still instantiated the test-mode block without its new BYPW port, and now ties BYPW low as it is
after the pulse. The read deck's operating point in mode 11, with TEST forced through 10 ohm, then
failed at typical with every fallback. With the wake block replaced by a tie-off it converged
through gmin stepping, and with the tester's current forced instead of its voltage it converged or
failed depending on the first sweep point. It converges at once with gmin at 1e-15 S, which the
read deck now sets, and which is negligible against a read path of tens of kohm.

## Wake one-shot in the model

The model's first one-shot ran its timer down at a constant current, written as a tanh of the timer
voltage so that it stopped at zero. In the normal-mode wake-up, which starts from `uic` with steps
of milliseconds, Newton left the timer at -317 V, where the tanh is flat, and VREF started at
1.55 V. `wake_s` went from 7664 s to 1562 s at typical. The production-test operating point needed
ngspice's transient fallback, because a timer node on the flat part of the tanh has no conductance.
The timer now decays exponentially through a linear conductance, with the time constant set so that
it passes the 1 V threshold after t_wake.

At slow the first model bench gave `wake_s` = 0 and 84 uVrms of noise. The rising trip point there
is 1.589 V against a supply of 1.62 V, and with the 20 mV logic edge of the test pins the model
stayed 4 % armed, which by its equations holds the timer near 2 V and the bypass closed. The supply trip now has its
own edge of 1 mV, and the bench stops if VDD clears v_dip by less than 10 mV.

`wake_s` at typical is now 7663.96 s against 7663.81 s without the one-shot, and every other figure
of the bench is unchanged. A model with the timer node present but not coupled to the bypass switch
reproduces the old waveform byte for byte, so the difference is ngspice's rounding with the new
matrix entries, within its reltol of 1e-4.

## Restart bench started with the loop running

The restart bench holds PB at VDD and NB, the stack and VREF at zero in its .ic, and its operating
point ends in ngspice's transient fallback. Before the wake block went in, the fallback at slow left
the bias loop running, so VCORE was above 0.63 V from the first time point (restart_us = 0) and
the row did not see a start from the zero state. With the wake block's memory and timer also held
at zero, VCORE at slow now starts from zero and crosses 0.63 V after 15 us.

## Supply current read during the wake pulse

The start-up bench read the quiescent current from 150 to 200 us after the ramp, inside the wake
pulse. With a minimum-size inverter on the timer, that inverter drew crossbar current while the
timer ramped through its threshold, and Iq read 7.7 uA at typical and 20.2 uA at fast. The
inverter now has 8 um long devices, and the bench reads Iq from 450 to 500 us, after the pulse:
6.54 uA at typical.

## Two pulses on the power-up ramp at slow

With the long-device timer inverter, BYPW followed VDD for 0.6 us at slow while VDD passed 0.8 to
0.9 V during the ramp, before the block was armed. The model's pulse fit refused the run, since it
expects one pulse. SENSE's capacitor now goes to VDD instead of VSS, so SENSE rises with VDD and
the block is armed before its logic has the supply to arm itself.


## Power-up samples stopped as the pulse began

On 40 mismatch samples at typical the power-up bench stopped on 'timestep too small', reported at
the npn13G2 of ctat, in some samples at the moment the wake block's ARM falls and BYPW is about to
rise: 1 sample with a Schmitt trigger on SENSE, 8 with hysteresis in current, 6 with a
minimum-size inverter, 1 with 8 um long devices in the ARM inverter, and 1 other sample with the
bypass enable's inverter made long as well. That last change also unbalanced the bypass switch's
edges and raised the charge that it leaves on VREF when it opens (VREF - VCORE after power-up
0.020 % at fast against 0.0005 %), so it was taken back. With ngspice's trtol raised to 20 in the deck, 4
samples stopped. Any of trtol = 20, chgtol = 1e-16, abstol = 1e-11 or the long ARM inverter let one
failing sample run through, and no figure of the samples that ran moved, so we read it as
numerical. The long ARM inverter stays, because it also cuts the crossbar current while SENSE passes the
threshold, and the two mismatch rows of the power-up bench stand pending with the one sample.

## Slow supply ramps at fast

`make crossings` ran 1 ms and 10 ms supply ramps at slow and fast (doc/ramps.md). At fast the
pulse started at 1.03 to 1.06 V, where VCORE is still about 1 % low, and ended long before the ramp
did, so VREF was left 0.15 % (1 ms) and 1.2 % (10 ms) below VCORE, to be recovered by the filter
alone. This is the early one-shot of slow ramps. V_DIP at fast is that low because the sense stack
was widened for margin at slow under mismatch, and its spread over the corners is mostly the
thresholds' temperature coefficient. It is not mended: the datasheet asks a system with a ramp of
1 ms or more to hold TM_BYP until the ramp ends. A trip point with less spread over temperature,
or a pulse that lasts until VDD has stopped rising, would mend it.


## Trim step ran high under mismatch

The first fine string used segments of 0.5 by 4.37 um, 1/32 of a unit's length. On 40 mismatch
samples the realised step was 3 % above the nominal 0.59 mV on average and spread by another
±3 %, because each small segment drew its own rhigh mismatch (about 3.5 % against a long unit's
0.6 %) and the kit's draw is not centred on zero. A one-shot trim from the nominal step then
missed by up to 0.093 % (sample 5, code -21), against 0.1 %. Segments of 2.8 by 28.85 um have
about a long unit's area, so they match as the units do: the worst trimmed error on the same 40
samples fell to 0.043 %.

## Supplies benches stopped at the line edges

The two supplies decks stopped on 'timestep too small', reported at ctat's npn13G2, as the code
lines switched: during the VDD ramp, at a code load and at the presence detector's trip. A long
step had landed on a fast edge. Tighter tolerances in those decks (abstol 1e-14, vntol 1e-7,
trtol 1, chgtol 1e-16) let every corner run; each of abstol with vntol, trtol or gmin alone
mended one case and not another.

## VDDD presence detector is slow at the slow corner

With VDDD switched off in 10 us, the code lines fell 0.4 us after VDDD passed 0.1 V at typical
but 11 us after it at slow and 1.62 V, where the detector's two stacked PMOS thresholds take most
of the supply. A capacitor from VDDD onto the detector's output inverter, meant to kick it over on a
fast fall, did nothing at 10 us edges (4 nA of displacement current) and was taken out. A stronger
stack would speed it up but leaks in the present state (31 nA at fast and 1.98 V with 2u/0.5u
devices against 4 nA now). The lines still fall together, and the wake block restarts on that
change, so VREF follows. The supplies rows allow the detector 20 us.

## Simulation time with the trim

The fine string, its tree and trimshift added about 240 transistors to every deck, and the
extracted ctat brought about a hundred rhigh body nets that Magic ties to ground through 1e15 ohm.
A full run took 167 CPU minutes and stalled in places: the dc operating point alone spent 11.5 s
of 31.5 s in Sparse 1.3's factorisation, against 0.7 s before, and the pins bench at slow took
over 6 minutes. Most decks now use ngspice's KLU solver (4 s for the same operating point). KLU
found VREF singular in the first Newton steps of the dip and shallow-dip decks at slow, where
only the cut-off filter holds it, so those decks set a starting guess on VREF with .nodeset. The
restart deck at slow and the trim search failed with KLU and stay on Sparse 1.3, as do the noise bench (KLU breaks
.noise) and the model's filter and read sweeps. Our own extraction of ctat also ties the body nets
to ground through 1 Gohm instead of 1e15 ohm (now in `layout/ctat_pex.py`), which brought Sparse 1.3's
factorisation of the dc operating point from 6.7 s back to 1.0 s. The power-up deck, whose
samples stopped at the npn13G2 as the pulse began, takes the supplies decks' tighter tolerances
without trtol, and every one of its 40 samples now runs. CI on a clean clone then took 15.7
minutes of wall time and 98.3 CPU minutes, still above the 80 aimed for.

## TC after the trim at the slow corner's process

On the schematic of ctat, 40 mismatch samples at the slow corner's process gave up to 109 ppm/C
after the trim: sample 5 read 2.44 % high and took code -29, and the k/N trim of that size tilted
the CTAT term by about 60 ppm/C. The extracted ctat draws its mismatch over other devices, and on
it the same 40 seeds stay within 87.3 ppm/C (CI). The row is met, but by draws that happen to sit
lower; a part 2.4 % high at slow is near the edge. A trim of the PTAT term, or a smaller untrimmed
spread at slow, would give margin.

## Model fits of VCORE after the trim tree

With the tree in ctat, VCORE's supply gain gained a bump near 100 kHz and a dip near 500 kHz, and
its noise a second roll-off above 100 kHz. Two lead-lag sections missed the supply gain by up to
3.3 dB at slow and the one-pole noise law missed by up to 31 %, against the fits' 3 dB and 30 %,
so the model bench stopped. Widening the tolerances was taken back. The model now has a third
lead-lag section and a second white-noise part under its own pole, and the fits hold to 2.2 dB
and 11 % at worst (model bench at the three corners).

## Load bench against the nominal step

The first load bench compared VREF 1 ms after loading code -21 with VREF before the load plus 21
nominal steps of 0.0843 %. It missed by 0.30 % at fast and 0.16 % at slow. The step is
(k/N step) x V_BE, and V_BE at 105 C and -20 C is far from its value at 27 C, where the trim is
made and the step was measured (0.070 % at fast, 0.092 % at slow). The code's value is now VCORE
with the code at the ladder, and the bench checks the code lines as well. The step at each
corner's temperature is printed.

## Whole IP in every deck

With the trim register on standard cells in the top cell, the power-up deck took 25 % longer
(32 s to 40 s at typical), and with VDDD steady at {vddd} from t = 0 its `uic` start stopped at
the first timepoint. The benches of the analog rows therefore drive rebref_analog with the
register's outputs through 10 kohm, and the load bench runs the whole top cell with VDDD ramped
together with VDD.

## Trim register stuck unknown in d_cosim

The first logic runs left the register at X and ignored every load. With `sim_args` naming the
design rather than its compiled `.vvp`, Icarus could not open its input, and ngspice gave only a
warning and ran on with the outputs low; the bench now takes those messages as a failed run.
With the file found, a reset that was low from time zero was still missed, because `ivlng` passes
only changes. RST_N now falls 1 us into the run. An output that stays X reaches ngspice as 0 V, so
unknowns are left to the Icarus reset test.

## Stock flow on a block this small

The platform's power grid stopped with PDN-0185 on the register's 34 um core, because its
TopMetal1 straps at a 75.6 um pitch do not fit; `flow/pdn.tcl` lays Metal1 rails and TopMetal1
straps without a ring. OpenSTA refused `set_timing_derate -late 1.05 -early 0.95` as one command,
so the SDC gives two. ABC first synthesised for a period of 0, because the platform reads the
period only from a variable named `clk_period` or a literal `-period`. The platform's DRC deck gave
15 markers, all of them the chip's density rules, which no fill of a block this small can meet
alone; the deck now runs with `densityRules=false`.

## Restart stalled at typical with bcs passives

`make crossings` had failed since the trim, because the crossings gave no vddd. With vddd at each
crossing, the restart deck at typical with bcs passives stopped on 'timestep too small' at ctat's
npn13G2 4.4 us into the run, while the bias loop was still coming up from its zero state and the
diode carried almost no current. The deck ran with ngspice's default tolerances, where the other
transients from a dead core already used tighter ones. With abstol 1e-14, vntol 1e-7 and chgtol
1e-16 the run completes at that crossing (VCORE 0.7026 V, restart 10.4 us) and at the three
corners of the specification, in about 30 s each.

## Power-down decks stopped with trtol 1

The pd and supplies_cycle decks first ran with the supplies decks' tolerances, trtol 1 included,
and stopped on 'timestep too small' tens of microseconds into power-down. There the bias block's
degeneration node moves on picoamperes, and the step shrank until the run gave up. Both decks keep
abstol, vntol and chgtol tight and leave trtol at its default, and run at every corner.

## Power-down currents taken for a missing prefix

The pd rows pd_vdd and pd_vddd were refused at typical although met: the VDD current is 0.012 nA
(12 pA) against 500 nA, and `signoff` judged a figure that far below its limit to be printed
without its unit's prefix. The figures are right in nA, so the pd bench lists both under
`as_printed`.

## Dip decks lost their logic lines

With PD added, the operating points of the dip and shallow-dip decks failed at typical ('timestep
too small' in the transient fallback, a singular matrix in ctat). Each copy of the part sits in a
subcircuit of the deck, and VDDD, C<5:0>, CV and PD were local nodes there, floating, while the
10 kohm of the code-0 include tied only the deck's own nodes of the same names. One more floating
gate was one too many. The lines are now ports of that subcircuit, so every copy sees VDDD and
its lines held low, as a board has them during a dip of VDD.

## TC after the trim: a k/N step turned PTAT errors into TC

The first trim moved k/N alone. A k/N step scales the CTAT term, so it suits only an error that is
itself CTAT. At the slow corner's process VREF read about 1 % high before mismatch, and trimming it
down left 52.5 ppm/C on the nominal part. On 40 mismatch samples there (trim_split bench, group
all, extracted core, CI's seeds) TC after the trim ran from 29.3 to 87.3 ppm/C, against 21.0 to
58.5 ppm/C untrimmed, and a draw that CI never uses reached 93.3 (design review, S18). With
mismatch on the PTAT cells' pairs alone the spread was small (48.7 to 57.7 ppm/C). Trimmed on paper with a correction of
another shape, the same 40 samples gave 21.1 to 59.4 ppm/C for a correction constant over
temperature and 10.3 to 23.3 ppm/C for a PTAT one, so the errors that the trim removes are mostly
PTAT in nature: V_BE and the current ratios of the PTAT cells.

The feed of the npn13G2 is now a fixed part and a binary current DAC on the same code, built from
one 1.75u/8u unit. A code moves V_BE by V_T ln(I/I0), which is PTAT, and the tree's output reaches
VDIV through a divider that passes 0.6 of a segment, so about half of a step is of each kind.
Bits 0 to 2 first used narrower units (0.875 um), which ran 4 to 7 % over their weight and left
steps of half the size at the carries; they now keep the unit's width and grow in length. The
trim search picks the code from the nominal law of the two shares instead of a fixed step.
The divider's current also moves F32 itself, by more below code 0 than above, and the model's
first trim fit, a line with a c|c| term, missed by 0.31 of a step until it took a c^2 term too.

On 40 samples at each corner (trim bench, extracted core) TC after trim now stays within 42.6
ppm/C on CI's seeds and 50.3 ppm/C on seed 2, both at slow, with the trimmed error within 0.068 %.

## Rise sense of the wake block

The first rise sense bled its hold node with NB copies of about 0.8 nA into a 5 pF capacitor, and
fed a long inverter (0.3u/8u and 0.6u/8u) from the comparison node. After a 10 us ramp at typical
it released 250 us after the supply stopped, and the NB copy spread 2.6 times from the slow to the
fast corner. The inverter's 16 fF on a node that only a fraction of a nanoampere drives near the
threshold held RISE for about 100 us on its own, and a long NMOS copy of NB follows the process
far more than the bias current. The comparison node now drives a small inverter, and the sink
units are a PB copy through a local NMOS mirror, which spreads 1.6 times.

The second sense compared the diode current with one and a half times its standing current,
with 3 pF. At fast the threshold was about 220 V/s, above the 198 V/s of a 10 ms ramp to 1.98 V,
so the ramp went unseen and the pulse ended at VDD 0.92 V (bias and wake alone). The threshold is
now a third of the standing current with 4.5 pF, about 150 V/s at fast, and a step must still
lift VDD by about 10 mV before it counts.

With the sense added, the wake block drew 54 nA at typical against its 50 nA. The supply
monitor's limiter and reference were halved (1/32 and 1/80 of the bias unit), which lowers V_DIP
by a few tens of millivolts, and the block now draws 28 nA.

The settling delay was first cleared by ARM alone, on the view that a rising supply only needs the
timer held. At fast the recovery of a 20 us dip to 1.4 V, which does not arm the block, is a rise
of 0.58 V in 1 us: RISE cleared the timer, the delay was still done, and the bypass closed at once
while VCORE overshot by up to 4.9 %, which VREF kept (dip_shallow at fast). RISE now clears the
delay as well.

The pulse first ended where TIMER came within a PMOS threshold of VDD, which spread T_W less over
the corners than a midpoint inverter. A dip's recovery of 0.58 V in 1 us at fast left TIMER, on
its 3.6 pF, that far below VDD for tens of microseconds, so the threshold device turned on, BYPW
rose before RISE had cleared the delay, and VREF took VCORE's overshoot. The timer's inverter is
the long midpoint one again, with C_T of 6.7 pF.

## Wake pulse late after a deep dip

At slow the dip bench's VREF was 6.9 % off 300 us after the 20 us dip to 0 V. In that dip HOLD
followed VDD down to about 0.7 V through the sense diode's drain junction, so the recovery looked
like a rise of 0.3 V, and the sense held the timer and the settling delay for its full release of
about 290 us. The bypass opened only a few microseconds before the check.

We first held HOLD at VDD while ARM was high, with one PMOS. The deep dip then passed and the
power-up pulse ended 324 us after the supply stopped at slow, but after each release the sinks
need about 3 ms to bring HOLD down to its resting level, and the sense is blind until then. A
10 ms ramp at slow passes V_DIP (1.45 V) 1 ms before its end, so the pulse would have ended while
the supply still rose, and the ripple benches would no longer have exercised the sense.

The second try switched a diode 16 times wider onto HOLD while ARM was high, to charge C_S to just
above its resting level. At power-up ARM is high for only 12 us after the ramp at fast (15 us at
slow), too short to bring the diode's current below the trip point, so at fast the sense still
released about 180 us after the supply stopped.

The sense diode and its copy now sit in their own n-well, which two small PMOS hold at the higher
of VDD and HOLD. In a dip HOLD keeps its level, the sense sees no rise after it, and the bypass
opens about 45 us after the end of a dip to 0 V at slow. Power-up and ramps are unchanged.

## Planted wake fault stopped the shallow-dip deck

With BYPW taken from the timer alone (the planted fault for dip_hold), the bypass closes inside
the dips, and at typical the shallow-dip deck stopped on 'timestep too small' at 23.6 us, in the
dip to 1.0 V, with its steps of up to 200 ns. A stopped run gives no figure, so the fault went
uncaught. With steps of up to 50 ns the run completes at typical and gives dip_hold of 1.64 %,
but in CI on a clean clone of 69c06ea the faulted deck still stopped at slow (time 26.8 us,
timestep 6e-20 at a copy's VDD source), so signoff could not count the catch and the run failed.
The same patch now has a second entry on the wake_pulse row: with BYPW taken from the timer alone
the power-up pulse starts with the ramp and lasts 444, 528 and 361 us at typical, slow and fast
(powerup bench on the patched netlists of d9bc8fa), against 100 to 400 us. The dip_hold entry
stayed, listed as pending.

On the faulted netlists of 5266cfb, at slow, the run stopped near 26.5 us with steps of 50, 100 and
200 ns, and with 200 ns under trtol 1, under the power-down decks' tight tolerances and under the
trapezoidal method; with steps of 20 ns it ran through at every corner. The rows after the dips
came out the same within 0.0001 % with 200 ns steps as with 50 ns, and the 50 ns deck cost about
4.3 minutes a corner in the spec check and three times that in the faults check, where the corners
run one after another. The lowest VREF inside the dips now comes from a deck of its own, dip_hold,
which runs the same three dips to 40 us, 8 us past their end, with steps of 20 ns; the shallow-dip
deck runs at 200 ns and judges VREF from the dips' end on. On those netlists the fault gave
dip_hold of 1.64 % at typical and 2.54 % at slow (0.033 % at fast, where the switch does not close
at 1.0 V), against 0.034 % without it.

## Model fit of the trip point

The model bench read V_DIP from VDD at the rising edge of BYPW on a 2 ms ramp. Since the pulse
waits for the supply to stop rising, that edge comes after the ramp and the fit stopped. V_DIP is
now read where ARM falls on the same ramp, and t_wake is still the width of the power-up pulse.

## Wake pulse ends past its budget after the supply

The plan gives the pulse an end 100 to 400 us after the supply stops rising. With the rise sense
the pulse ends about 523 us after it at slow, 439 us at typical and 356 us at fast (powerup bench
without mismatch), and from 387 to 569 us over 40 samples at typical. The sense alone takes about
275 us to release at slow and 210 us at fast, because its release time is set by C_S n V_T / I_S,
which is the same ratio that sets its threshold below the 162 V/s of a 10 ms ramp. C_T was first
6.7 pF, and the pulse at fast was then 107.8 us wide against the wake_pulse row's 100 us; at
7.5 pF it is 122.8 us, which moved the end at slow from 494 to 523 us. No T_W gives both an end
within 400 us at slow and a width of 100 us at fast, so the budget is left open. Every row on the
pulse is met, and the benches that act after power-up wait for it (pd raises PD at 700 us).

## Shallow-dip and supplies decks: simulation time

In the sign-off run of 5266cfb (spec check 26 minutes, faults 9.6) the shallow-dip deck took 4.3
minutes a corner at 50 ns steps, the load and supplies decks ran with trtol 1, which took 49 and
37 % more Newton iterations at typical than the default for the same figures, and the read-out
deck's 43 runs at 200 ns took 18 CPU minutes. The shallow dips were split as above and trtol 1
left the load and supplies decks (every corner ran without it). The read-out deck ran at 500 ns
steps in CI on a clean clone of c816868, where sample 30 of 40 at typical stopped on 'timestep too
small' at the npn13G2 as TM_ITAP rose (100.04 us), so that row gave an error; it is back at 200
ns, at which all 40 had run. supplies_cycle still takes about 9 minutes a corner: from the code load at 2.1 ms to 3.1
ms it spends 26 Newton iterations on each time point, against about 3 elsewhere. The same happens
in the power-up deck with code line T2 or T4 high (0.1 ms that takes 10 s runs for minutes), not
with T0, TV or code -21, and not with the schematic of ctat in place of its extraction; with the
extraction's wiring capacitors, junction areas or body resistors taken out one at a time it stays
slow, and the operating points of schematic and extraction agree within 3 nV. Every piece of it
is KLU's: on Sparse 1.3 the same 0.1 ms of the power-up deck with T2 high takes 3.1 iterations a
point, and the whole supplies_cycle deck at typical 2.75 iterations a point and 5.0 CPU minutes
against 9.4 on KLU, with the same figures to four digits. supplies_cycle now runs on Sparse 1.3;
why KLU struggles with those codes is not found.

## Start-up deck stopped at a crossing

In `make crossings` on f1611c7 the start-up deck at typical with bcs passives stopped on 'timestep
too small' at PB 229 us into the run, where the wake pulse began (the power-up deck's BYPW rose at
229.1 us there), so that crossing gave no start-up or quiescent-current figure. The start-up deck
ran with ngspice's default tolerances; it now takes the tighter ones of the power-up deck (abstol
1e-14, vntol 1e-7, chgtol 1e-16). Run alone on that crossing's netlists with them, it gave VCORE
0.7030 V at 200 us and 7.36 uA. In `make crossings` on 33d4ea6 the start-up deck ran at all six
crossings.

## Restart deck began with the loop running

The restart deck held PB at VDD, NB at VSS and the core's nodes at zero with `.ic` and let ngspice
find the operating point from there. At typical and slow gmin and source stepping failed, and
ngspice's transient fallback does not keep `.ic`, so the run began with the loop running: at t = 0
VCORE was 0.65 V at typical and 0.60 V at slow in the CI run of 33d4ea6, and only fast began
stopped. The row passed without testing a restart. `make crossings` on 33d4ea6 showed it at the
slow process with bcs passives: that run also began running, the wake pulse began at 198 us, and
closing the bypass onto the uncharged C_F pulled VCORE down to 0.19 V at the 200 us check. With
`option rshunt=1e15` the operating point held the stopped state at the slow crossing, but not at
typical; with `uic` and every other node at zero the supply's step stopped the run at the
npn13G2 after 25 ps. The deck now powers the part up with PD high (VDDD first), so that the circuit
itself holds the loop stopped, and PD falls 70 us after VDD has settled. The post fails if PB or
NB show the loop running before PD falls, and a new row, restart_wake, reads VREF against VCORE
1 ms after PD falls. Run alone (`signoff sim`, core extracted), VCORE 200 us after PD falls was
0.7028, 0.7070 and 0.7003 V at typical, slow and fast and 0.7060 V at the slow process with bcs
passives, and VREF was within 0.0019 % of VCORE 1 ms after it. That deck still read VCORE 200 us
after PD fell, and in `make crossings` on 2619d98 the wake pulse began 190 us after PD fell at the
slow process and 1.98 V, so the bypass closing onto the uncharged C_F held VCORE at 0.58 V at the
check. VCORE passes 0.63 V within 0.3 us of PD falling, and the earliest pulse came 70 us after it
(slow process with bcs passives, in the crossings of a67d62b), so the row now reads VCORE 50 us after PD falls, and the post fails if
the pulse has begun by then.

## Read-out mode deck stopped at a crossing

In `make crossings` on 33d4ea6 the modes_read deck at the slow process with bcs passives stopped
on 'timestep too small' at PB 50.05 us into the run, where TM_ITAP rose to enter mode 11, on KLU
and on Sparse alike. With the power-up deck's tolerances (abstol 1e-14, vntol 1e-7, chgtol 1e-16)
it ran, as it did with 100 ns steps, and both gave VREF 0.70599 V after the last mode change. The
deck now takes those tolerances; at the three corners of the specification mode_exit_read moved by
less than 0.00002 % (0.008084 % at slow against 0.008076 %).

## Ramp post missed a pulse low on a 100 ms ramp

The power-up and ramp post judged BYPW against half of VDD at the end of the run. On a 100 ms ramp
at fast (`make crossings` on 33d4ea6) the pulse came while VDD was 0.90 V, so BYPW peaked at 0.90 V,
below the 0.99 V threshold, and the post said BYPW never went high, though the pulse had charged
C_F and ended with VREF 2.9 % below VCORE. The post now judges BYPW against half of VDD at the same
moment, while VDD is above 0.5 V, so the ramp's record shows that pulse and its error.

## Rise sense let a 10 ms ramp pass on mismatch samples

In `make crossings` on a67d62b, with the ramp post mended, 2 of the 12 mismatch samples of the
10 ms ramp at fast ended with VREF 2.5 and 2.8 % below VCORE: the wake pulse came at VDD 0.90 and
0.92 V, when the bias loop ran and VDD passed V_DIP, and ran out 63 us later while VDD still rose,
because the rise sense never tripped. The sense compares a 1:1 copy of its diode's current with four
sink units while the diode carries three, so it trips when C_S dV/dt passes a third of I_S, about
150 V/s at fast against the 198 V/s of a 10 ms ramp to 1.98 V. The diode and copy were 4u/2u PMOS
deep in weak inversion, where a few millivolts of threshold mismatch move their current ratio by
tens of percent and the trip point with it. Until the ramp post was mended it judged BYPW against
half of the final VDD, which a pulse at 0.9 V never reaches. Diode and copy are now 8u/4u (four times the area, half the
sigma); on the same 12 samples at fast every pulse came after the ramp (BYPW ended 201 to 290 us
after it, VREF within 0.00055 % of VCORE 1 ms later), first in a `signoff sim` of the ramp bench
and then in `make crossings` on fd868f8, both with the core extracted and the wake block
schematic. Sinks of 2u/16u as well narrowed that to 227
to 272 us but quadruple the gate load that the feed charges after the loop starts, so they stayed
1u/8u. CI judges the 10 ms ramp without mismatch only; its 12 samples at slow and fast run in
`make crossings`.

## Quiescent current read while the wake pulse ended

The start-up deck averaged the supply current from 450 to 500 us, as "after the wake pulse", but
at typical the pulse ended at 449 us in the CI run of 33d4ea6 and at 462.5 us once the rise
sense's diode and copy grew to 8u/4u (CI run of 4f65452), so the window caught the settling
after the pulse and then the end of the pulse itself: iq read 6.62 and then 6.71 uA. The deck now runs to 700 us and averages from
650 us, where the ripple rows also need BYPW low at every corner, and its post fails if BYPW is
high in that window. Run alone at typical (`signoff sim`, core extracted) it reads 6.56 uA.
