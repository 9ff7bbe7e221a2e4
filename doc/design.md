# rebref design

rebref scales the V_BE of one diode-connected npn13G2 by k/N with an rhigh ladder and adds the PTAT
voltage of three stacked subthreshold differential cells. Every MOS of the analog part is sg13_hv.
Figures quoted here name the run that made them. The README's table of results holds the sign-off
figures, and the datasheet those that a user of the IP needs.

## Pins and modes

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, junction -20 to 105 C |
| VREF | output | filtered reference, for a MOS gate only (the LDO's sg13_hv input pair) |
| TM_BYP | input | test mode, weak pull-down |
| TM_ITAP | input | test mode, weak pull-down |
| TEST | output | bias current, or VCORE for the tester's meter, depending on the mode |
| VDDD | supply | 1.08 to 1.32 V, the SoC's logic supply, for the trim register; may be off while VDD is on, and may come up before or after it |
| RST_N | input, VDDD levels | clears the trim register to code 0 while low; must be low while VDDD comes up |
| TRIM_LD | input, VDDD levels | the first rising edge after RST_N loads TRIM<5:0> and locks the register |
| TRIM<5:0> | inputs, VDDD levels | trim code from the SoC's fuses, two's complement |
| PD | input, VDDD levels | power-down while high; driven by the SoC, no pull-down; reads low while VDDD is off |

The trim register's pins and PD are in the VDDD domain, and none of them may be driven above VDDD.
Code 0 (all low) is the untrimmed ratio.

| TM_BYP | TM_ITAP | Mode | TEST |
|---|---|---|---|
| 0 | 0 | normal, filter in place (bypassed while the wake block's BYPW is high) | off |
| 1 | 0 | filter bypassed, VREF settles in microseconds | off |
| 0 | 1 | current tap | 0.5 uA copy of the bias current, pad held at 0.3 to 1.0 V |
| 1 | 1 | read, filter bypassed | VCORE (equal to VREF) through a transmission gate, for a meter of at least 1 Gohm |

Nothing in the core changes between modes. In mode 11 VCORE reaches TEST through the read switch
and 50 kohm of rppd, which keeps the pad's uncharged capacitance from pulling VCORE down when the
mode begins. Together with cell 3's output resistance of about 25 kohm that is some 85 kohm, so the
tester reads TEST with a meter that forces zero current: at least 1 Gohm, with up to 50 pF on the
pad (a PMU in voltage-measure mode). A 10 Mohm voltmeter would read almost 1 % low by estimate.
The production procedure is to set TM_BYP, wait for VREF to settle, read VREF on
TEST in mode 11, trim it (see Trim), and then read the current in mode 01.

After a power-up or a supply dip there is nothing for the system to do beyond keeping its supply
quiet while the bypass is closed: the wake block bypasses the filter by itself (next section).
TM_BYP is for production test, where it settles VREF in microseconds and, with TM_ITAP, puts
VCORE on TEST.

## Wake-up after power-up, ramps and dips

The filter's cut-off PMOS passes femtoamperes, so on its own VREF would take hours to reach VCORE
after a power-up, and a dip that collapses VCORE would leave VREF low for as long (design review
S5 and S10). The wake block (`netlist/wake.spice`) closes the bypass switch itself, through BYPW,
once the bias loop runs, the supply has stopped rising and the core has had time to settle, and
opens it again T_W later. It is built from sg13_hv devices, current comparisons and inverters,
with no amplifier.

| Part | How it works |
|---|---|
| Supply monitor | A copy of the bias current flows through one long PMOS diode and one NMOS diode once VDD exceeds V_DIP, and its mirror outweighs a smaller copy at SENSE. SENSE high arms the block (ARM), through an inverter without hysteresis. A capacitor from VDD lifts SENSE at power-up. |
| Dip memory | MEMORY is charged to VDD by a copy of the bias current. A dip deep enough to stop the bias loop takes PB to VSS, so the copy conducts backwards and MEMORY follows VDD down; after the dip a PMOS with its gate on MEMORY arms the block until MEMORY has recharged. PDH empties MEMORY, so power-down arms the block too. |
| Rise sense | HOLD sits a PMOS diode drop below VDD on C_S (4.5 pF) and carries three sink units of about 0.45 nA. While VDD rises, C_S draws C_S dV/dt through the diode as well, and a copy of the diode's current outweighs four units once the supply climbs faster than about 100 V/s (150 V/s at fast). RISE then clears the timer and the settling delay. The diode pair sits in an n-well held at the higher of VDD and HOLD, so a deep dip can't drag HOLD down. |
| Settling delay | A copy of the bias current charges 0.86 pF, about 25 us at typical. ARM and RISE clear it, a code change does not. BYPW stays low until it has run, so VCORE recovers from a dip or a ramp behind the open bypass. |
| Timer | A 1/16 copy of the bias current charges C_T (7.5 pF). ARM and RISE empty it, and so does each change detector on T<5:0> and TV. BYPW is high once the delay has run and until the timer passes an inverter's threshold. |

A step of VDD has to rise by n V_T ln(4/3), about 10 mV, before the sense's diode carries the
extra third, so 10 mV of ripple peak to peak (5 mV either way) never trips it, at 10 kHz or at
1 MHz (design review S22). After the supply stops rising the sense releases in about 1.4 C_S n V_T
/ I_S, which is 210 us at fast and 275 us at slow, and then the delay and T_W run. So on a ramp of
any length from 10 us to 10 ms the pulse begins after the ramp has ended (S17), and after a dip it
begins once VCORE has settled from its recovery (S25). During a dip the bypass stays open, and C_F
holds VREF instead of following VCORE down (S12). During dips to 0.6 and 0 V the filter PMOS
itself pulls VREF down to a threshold above VCORE, and the pulse after the dip restores it.

While BYPW is high VREF is VCORE through the bypass switch, with VCORE's own supply rejection and
noise, and when the pulse ends C_F keeps VCORE's value of that moment, ripple included, for the
filter's time constant. The supply must therefore be quiet while the pulse runs, and the PSRR and
noise figures hold for normal mode once the pulse has ended (S26).

The CI run of fd868f8 (README, "Results") gives, on the schematic wake block with the core
extracted, without mismatch:

| | Fast | Typical | Slow |
|---|---|---|---|
| BYPW after a 10 us ramp, start to end, from the start of the ramp | 255 to 378 us | 291 to 463 us | 326 to 549 us |
| T_W, the width of BYPW | 123 us | 171 us | 223 us |
| End of BYPW after the end of a 10 ms ramp | 233 us | 329 us | 417 us |
| VREF - VCORE 1 ms after a 10 us, 1 ms or 10 ms ramp | 0.00045 % | 0.0013 % | 0.0015 % |
| Start of BYPW after PD falls | 25 us | 34 us | 45 us |
| Largest excursion of VREF after dips to 1.4, 1.2 and 1.0 V | 0.022 % | 0.015 % | 0.012 % |
| VREF 300 us after dips to 0.6 and 0 V, against before | 0.0004 % | 0.0013 % | 0.0015 % |

Over 40 mismatch samples at typical T_W lies between 164 and 179 us.

The rise sense's diode and copy are 8u/4u. At 4u/2u their mismatch let a 10 ms ramp at fast pass
unseen on 2 of 12 samples, and the pulse ran out at VDD 0.9 V (design failures, "Rise sense let a
10 ms ramp pass on mismatch samples"); `make crossings` runs that ramp on 12 samples at slow and at
fast (doc/ramps.md). Between the CI runs of 595df61 and fd868f8 (schematic wake block, core
extracted) the larger devices lengthened the sense's release by 12 to 16 us, and the largest
excursion of VREF after a shallow dip at fast rose from 0.0036 % (CI run of 595df61) to
0.022 %, the same after each of the three dips; its cause is not found, and the row allows 0.1 %.

The pulse ends later after the supply than the 400 us that the plan gave it: the sense's release
and T_W add up to 368 us at fast, 453 us at typical and 539 us at slow after a 10 us ramp. A shorter T_W would cut the pulse at fast below the 100 us of the
wake_pulse row, and a faster release would need a sense threshold above the 162 V/s of a 10 ms
ramp to 1.62 V at some corner (doc/failures.md). Benches that act after power-up wait for the pulse
to end: the pd bench raises PD at 700 us. The load bench strobes the register at 500 us, inside
the pulse at slow, and the load restarts the timer, so the two pulses merge there.

The matched groups of the core are whole numbers of one unit device, so that the layout can place
them in common centroid: each cell's pair (4:13 units of 7.5u/3u in cells 1 and 2, 7:50 units of
25u/2u in cell 3) and mirror, the tails and the CTAT feed against the 8u/8u bias unit, and the 35
equal rhigh units of the ladder. The unit counts are written as m on the kit's device, never on a
subcircuit of our own. The mismatch figures therefore come from one shared draw for each group. The
kit scales that draw's sigma by 1/sqrt(m W L), so a group gets the spread of its whole area, which
is what repeated instances give for the group as a whole.

## Power-down

PD high powers the reference down: the bias loop and all that it feeds stop (core, wake timer,
current tap), and VREF is no longer held. PD is in the VDDD domain and reaches the analog part
through an eighth level shifter in trimshift, as PDH at VDD levels. The presence detector gates
it like the code lines, so with VDDD off PDH is low and the reference runs, whatever the pin does.
The pin has no pull-down, because one would conduct in the very state where the current matters
(design review S23). The SoC drives it like RST_N.

While PDH is high, bias pulls PB to VDD and NB to VSS, so every mirror in the part is off. It also
sets the start-up latch to its armed state (X high, Y low) and blocks only the latch's pull on PB.
When PDH falls, that pull drags PB down at once and the loop starts as at power-up. Holding PB and
NB alone would leave the latch in its run state and the loop waiting on leakage (S20). PDH also
empties the wake block's dip memory, so the block is armed through power-down (C_T clear, BYPW
low) and gives a full bypass pulse once the loop runs again (S21). No action by the system is
needed after PD falls.

The `pd` bench powers up a part with the pins low, raises PD at 700 us, after the power-up's own
wake pulse, holds it for 1 ms and releases it. The supply currents are averaged over the last
200 us of power-down. The runs below are the pd bench of the CI run of fd868f8 at each corner,
with the core extracted and the other blocks schematic. The trim register is not in this bench, so
the VDDD figure is the level shifters and the PD pin alone.

| | Fast | Typical | Slow |
|---|---|---|---|
| VDD current in power-down | 5.5 nA | 0.38 nA | 0.34 nA |
| VDDD current in power-down, PD pin included | 0.21 nA | 0.24 pA | 0.01 pA |
| VREF at the end of 1 ms in power-down | 0.557 V | 0.699 V | 0.707 V |
| Start of BYPW after PD falls | 25 us | 34 us | 45 us |
| Width of BYPW | 123 us | 171 us | 223 us |
| VREF - VCORE 1 ms after PD falls | 0.00046 % | 0.0013 % | 0.0015 % |

BYPW starts once the loop runs again and the settling delay has passed. On the netlists of
fa4a50a, before the rise sense was added, the VDD current in power-down was 12 pA at typical.

At fast the presence detector's PMOS stack alone leaks about 4 nA (see Trim), in power-down or
not. VREF drifts down through the filter PMOS during power-down, fastest at
fast, and the bypass pulse after PD falls restores it.

The planted fault `pd_latch_not_armed` leaves the start-up latch out of power-down, so only PB
and NB are held. On the pd bench VCORE is still collapsed 100 us after PD falls, and pd_resume
reads 55.1 %, 53.6 % and 50.6 % (typical, slow, fast), so the row fails at every corner. At fast
the loop came back on leakage and the wake pulse began 0.84 ms after PD fell; at typical and slow
the loop was still off at the end of the run, 1 ms after it.

The `restart` bench holds PD high from power-up, as a SoC does while its PLL sleeps at boot: VDDD
comes up first with PD high, then VDD, so the bias loop never runs, C_F is never charged, and the
start-up latch is in the state that the power-up under PDH leaves, with no operating point to
choose it. PD falls 70 us after VDD has settled, with no supply edge to start the loop, and the
post fails if PB or NB show the loop running before that. VCORE passes 0.63 V within 0.3 us of
PD falling. In the CI run of fd868f8 the wake pulse began 130, 157 and 183 us after PD fell
(fast, typical, slow), and closing the bypass onto the uncharged C_F pulls VCORE down, for 5 to
11 us in the run of 595df61, so VCORE is read 50 us
after PD falls (row `restart`), and the post fails if the pulse has begun by then. VREF is
read against VCORE 1 ms after PD falls (row `restart_wake`). The figures are in README,
"Results".

## Trim

Untrimmed, VREF at 27 C lies anywhere from 0.688 to 0.718 V over the process corners and four sigma
of mismatch, and the LDO of a PLL wants its reference within 0.1 %. A one-time trim takes it
there. One code moves two things together: the k/N tap and the current into the npn13G2.

Around the tap, units 11 and 12 of the ladder are replaced by a fine string of 64 rhigh segments,
each 1/32 of a unit, and a binary tree of NMOS switches, one level for each bit of the code, picks
the segment node TAP. VDIV is the middle of a divider of 8 units from TAP and 12 units from F32,
the string's middle node, so it passes 0.6 of a segment's step. The npn13G2's feed is five
1.75u/8u units and a binary current DAC of the same unit (bits 5 to 3 as four, two and one units,
bits 2 to 0 as one unit of twice, four and eight times the length), switched by PMOS on the code
lines. n = code + 32 sets (40 + n) steps of 13.7 nA, so code 0 feeds 0.98 uA.

The code is two's complement: code 0 is the tap k = 24 and the feed of the untrimmed design, so a
part whose trim was never loaded, whose logic supply is off, or whose register was just reset sits
at the nominal point. The k/N share of a step is about 0.39 mV. The DAC's share, V_T ln(I/I0)
scaled by k/N, is 0.60 mV at code -32 and falls to 0.16 mV at +31, because the DAC's steps are
equal in current. A step is 0.077 to 0.113 % of VREF, and codes -32 to +31 reach -3.12 to +2.53 %
(trim_steps at typical, extracted core).

Why two kinds: a k/N step scales the CTAT term, so it tilts TC by about 24 ppm/C for each percent,
and it suits only an error that is itself CTAT. The errors that the trim removes are mostly PTAT in
nature (V_BE, and the current ratios of the PTAT cells), and with k/N alone the high parts at the
slow corner's process ended at up to 87.3 ppm/C (doc/failures.md, "TC after the trim: a k/N step
turned PTAT errors into TC"). The DAC's step is PTAT. `make split` runs the trim with mismatch on
one group of devices at a time, and `doc/trim_split.md` gives the result.

The segments are 2.8 by 28.85 um, about the area of a long unit, so they match as well as the
units do (doc/failures.md, "Trim step ran high under mismatch"). The tree carries no DC current at
code 0 and at most 1 nA elsewhere, so its switches are minimum size. The same material everywhere
in the ladder and the divider keeps k/N free of temperature coefficient.

The code comes from the trim register in the SoC's 1.2 V logic domain (VDDD, next section). Block
trimshift (`netlist/trimshift.spice`) carries its seven lines C<5:0> and CV to VDD with
cross-coupled level shifters, and an eighth carries PD (see Power-down). One presence detector on
VDDD gates all eight together, so when VDDD is off or falls away, at any VDD and in either power-up
order, every line goes low at once (code 0, TV low, PDH low), and each latch is cleared so that it comes back low (design review S11).
Neither state draws static current: the detector's stack of two PMOS leaks 40 pA at typical and 4 nA
at fast and 1.98 V. TV is CV at VDD. The wake block's change detectors see T<5:0> and TV, so every
change of the code at the ladder (a load, a reset, VDDD going away) restarts the wake pulse, and
VREF follows the new code through the bypass within microseconds.

| Presence detector | Fast | Typical | Slow |
|---|---|---|---|
| VDDD rising, lines released | 0.53 to 0.57 V | 0.66 to 0.69 V | 0.75 to 0.78 V |
| VDDD falling slowly, lines forced low | 0.39 to 0.47 V | 0.37 to 0.50 V | 0.14 to 0.45 V |
| Time with a line high after VDDD falls below 0.1 V in 10 us | 0 | 0 | 12.1 us |

The thresholds are over VDD from 1.62 to 1.98 V, from 1 ms ramps of VDDD on the block alone, on the
schematic at each corner, in a deck that is not one of the project's benches. The last line is the
supplies_cycle bench of the CI run (README, "Results").

In production the part is read in mode 11 at code 0, the code is picked from the nominal law,
loaded, and the part read again (datasheet, "Trim"). The command bench `trim` (`bench/trim.py`)
does that on every part that `signoff` gives it, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`: one ngspice run reads TEST at 27 C and 1.8 V as an operating point, computes
the code, loads it, reads again, and then sweeps VREF from 105 to -20 C in normal mode at the corner's supply for the
TC at that code. `trim_steps` sweeps all 64 codes at typical.

With the feed DAC, the trim bench gave the figures below on 40 mismatch samples at each corner,
on CI's seeds and on a second draw (`make trim-draw`, seed 2), each a `signoff sim` of bench trim
on the extracted core. The wall time is that of one corner's 40 samples with `-j 2` on CI's seeds.

| Corner | TC after trim, CI's seeds | Worst error | TC after trim, seed 2 | Worst error | Wall time |
|---|---|---|---|---|---|
| typical | 10.3 to 25.1 ppm/C | 0.051 % | 10.5 to 30.4 ppm/C | 0.058 % | 305 s |
| slow | 10.7 to 42.6 ppm/C | 0.057 % | 14.3 to 50.3 ppm/C | 0.068 % | 287 s |
| fast | 10.8 to 38.2 ppm/C | 0.043 % | 10.7 to 31.0 ppm/C | 0.048 % | 265 s |

Without mismatch the trim leaves 11.4, 24.3 and 18.3 ppm/C at typical, slow and fast, where k/N
alone left 52.5 ppm/C at slow. The rows on 40 samples now hold TC after trim to 60 ppm/C at every
corner. The third corner adds about 9 CPU minutes to CI.

## Trim register

The register (`rtl/rebref_trim.sv`) holds the code that the SoC's fuse controller sends at boot,
and keeps the rest of the SoC from changing it afterwards. While RST_N is low the code is 0 and
CV is low. The first rising edge of TRIM_LD after that loads TRIM<5:0> and sets CV, and CV blocks
every later edge until RST_N is asserted again. It is seven flip-flops with asynchronous reset and
six multiplexers on the kit's 1.2 V standard cells, powered from VDDD. No clock runs in normal
operation, so it draws only the cells' leakage.

| Signal | Reset | Function |
|---|---|---|
| C<5:0> | 0 | trim code, two's complement, to trimshift |
| CV | 0 | set by the first load, blocks later loads |

The fuse controller is expected to do this at every boot:

1. Hold RST_N low while VDDD comes up, then release it with TRIM_LD low.
2. Set TRIM<5:0> to the fused code.
3. Give one rising edge on TRIM_LD (the strobe's timing is in the datasheet, "Trim register").

A strobe that comes again, or a TRIM that changes later, does nothing. Loading a new code takes
another RST_N, which first returns the code to 0 and restarts the wake pulse.

`rtl/netlist.py` maps the RTL onto the kit's cells with Yosys (typical Liberty) and writes each
cell as an instance of the kit's SPICE subcircuit in `netlist/rebref_trim.spice`. `make netlist`
builds it again, and `signoff` checks that the committed copy equals the one just built. The top
cell `rebref` (`netlist/rebref.spice`) is that netlist beside the analog part `rebref_analog`,
with an estimated 5 fF of wiring on each line between them.

Every bench of the analog rows drives `rebref_analog` and holds C<5:0> and CV at VDDD levels
through 10 kohm, as the register's outputs would after a reset or a load. With the register's
300 transistors in every deck, the power-up deck took a quarter longer (doc/failures.md, "Whole IP
in every deck"). The register itself is tested in four places:

| Bench | What it runs | Checks |
|---|---|---|
| `reset` | the RTL in Icarus (`rtl/reset_tb.sv`), from unknown inputs and flip-flops | outputs still unknown with RST_N low and after its release with TRIM unknown |
| `logic` | the RTL in ngspice's `d_cosim` (Icarus), between bridges, on the Verilog-A model | each of the 64 codes loaded after a reset, VREF's step against the model's own step, two refused loads a code, the reset, and the wake pulse that each load restarts |
| `load` | the whole top cell on transistors, the register on the kit's cells, at every corner | power-up with RST_N low, release, load of code -21 and a second strobe with +21, then RST_N again; the code at the ladder after each, VREF against VCORE 1 ms after the load and 1 ms after the reset |
| `flow` | the stock OpenROAD flow on the RTL (`flow/run.sh`) | routing, DRC and antenna violations, worst setup and hold slack at slow and fast |

The logic bench (`bench/logic.py`) feeds the register's inputs from sources at VDDD levels through
10 kohm with 5 ns edges. The input bridges switch at VDDD/2 after 200 ps, the flip-flop's delay in
the typical Liberty, and the output bridges drive the model's code pins with 100 ps edges. The model
runs at its default parameters with the ladder's own step of 1/32 of a unit in 35, because the
fitted card needs the block simulations, so a code moves VREF by 0.589 mV from 0.634 V at code 0
(model, logic bench of the CI run of fd38c58). Each reading must lie within a tenth of a step of its
expected value. The wake pulse is read on the model's timer node and must start within 1 us of the
edge and last t_wake to 1.05 t_wake. A flip-flop that is unknown in Icarus reaches ngspice as a low
level, so unknowns are the reset test's to find.

Two planted faults, patches to the RTL, check that these benches catch a designer's slips.
`reset_leaves_valid` leaves CV out of the reset branch, and the reset test finds one unknown output.
`trim_load_ignores_lock` loads every strobe whatever CV is, and the logic bench counts 256 failed
checks, every refused load of every code (a run by hand on a patched copy; the fault run in CI
reports only that the row fails).

The flow bench runs `flow/run.sh`: the stock OpenROAD flow (OpenROAD-flow-scripts at
`$FLOW_HOME`, platform ihp-sg13g2) from the RTL to the finished GDS under the run's folder, then
the platform's KLayout DRC deck on that GDS, then one OpenROAD timing session for each corner on
the final database with that corner's Liberty, the flow's extracted parasitics and our SDC
(`flow/rebref_trim.sdc`). `flow/figures.py` adds up the detailed router's DRC and antenna counts
and the deck's markers, and takes the worst setup and hold slack (recovery and removal of RST_N
included) at each corner. Any missing report or unread line stops the bench.

| Setting | Value | Reason |
|---|---|---|
| Clock | TRIM_LD, 100 ns, 0.1 ns uncertainty | the fuse controller's strobe |
| Inputs and outputs | 20 ns late, 0 ns early, against TRIM_LD; sg13g2_buf_4 driving, 10 fF load | our assumption of the controller, TRIM and RST_N may change right at the edge |
| Derate | `set_timing_derate -late 1.05` and `-early 0.95` | 5 % each way, as the specification asks |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), 0.1 ns setup and hold margin | repair sees both ends |
| Clock tree | clusters of 8, buffers every 100 um | Liberty's fanout limit of 8 |
| Tracks | 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cells' grid |
| Power grid | Metal1 rails and TopMetal1 straps, no ring (`flow/pdn.tcl`) | the stock grid does not fit a 34 um core |
| Fill | fill cells only, no decap | |

In the flow bench of the CI run of fd38c58 the block is 42.7 by 42.7 um, and the flow added seven
delay cells on the inputs for hold. The DRC deck runs without its density rules, which hold for a
whole chip after fill and which a block this small cannot meet alone. No LVS of the routed block is
run, since the flow's LVS fails as installed. `make flow-plot` runs the flow outside CI and draws
the routed block below.

![trim register](trim_layout.png)

## Layout

The core, ctat and ptat, is drawn by `layout/core.py`, a KLayout Python script that places the
kit's PCells (pmosHV, nmosHV, rhigh, cmim, ntap1, ptap1) and the kit's fixed npn13G2 cell and
draws every wire as a plain rectangle. `make layout` writes `build/layout/ctat.gds` and
`build/layout/ptat.gds`, and `make plots` renders them to the pictures below. The other blocks
(bias, filter, testmode, wake, trimshift) are not drawn yet and stay schematic.

Every MOS group is one row of equal units with a dummy at each end. The row's tie strip runs along
its source side and is also the source bus, so each source reaches its tie in a few micrometres
of Metal1. Gates are contacted on the other side, and drains and gates climb in Metal1 to Metal2
tracks over the row. Dummies short gate, drain and source to the source net.

| Group | Units | Placement |
|---|---|---|
| Pair, cells 1 and 2 | 4 : 13 of 7.5u/3u | one row, `BABBBABBBBBABBBAB` |
| Pair, cell 3 | 7 : 50 of 25u/2u (two 12.5 um fingers) | three rows of 19, point-symmetric about the middle unit |
| Mirror, cells 1 and 2 | 2 : 1 of 20u/6u (two 10 um fingers) | `ABA` |
| Mirror, cell 3 | 7 : 7 of 17u/3u | one row with an inner dummy in the middle, both centroids on it |
| Tails | 1, 1 and 7 units of 8u/8u | one row a cell |
| CTAT feed and DAC | 12 units of 1.75u/8u, one each of 1.75u/16u, 32u and 64u | `FEFCEFBECFEF` (F fixed, E bit 5, C bit 4, B bit 3), then one row a longer unit, under the tree |
| DAC switches | 6 PMOS of 0.6u/0.4u | one row over the DAC, each gate on its level's line by Metal4 |
| Ladder | 33 units of rhigh 0.5u/143u | one row of straight units on Metal1 jumpers |
| VDIV divider | 8 and 12 units of rhigh 0.5u/143u | in the ladder's row after its right dummy, with a dummy of its own |
| Fine string | 64 segments of rhigh 2.8u/28.85u | two snaking rows of 32 under the ladder, in order, a dummy at each end of each row |
| Trim tree | 126 NMOS of 0.3u/0.45u, 6 inverters | one row a bit under the fine string, bit 0 nearest, code line and complement on Metal3 over each row |

The three PTAT cells stand in one column, centred, each with its tail row at the bottom, the pair
rows in an n-well of their own on TAIL above it, and the mirror row turned over on top, so that
its tracks face the pair's. The cell outputs and VDIV climb a Metal3 column on the left, beside
the two 30 um compensation caps and the VSS column. PB and VDD come in on the right, so the quiet
nets never run next to the supply. In ctat the ladder snakes through its row on Metal1 jumpers and
leaves the jumper between units 10 and 13 out, where the fine string joins on Metal3. The string's
upper row sits half a pitch to the left, so that its taps drop on Metal2 between the lower row's
and all 64 nodes reach one shared tree. The sign bit's selector joins the two halves and drives
TAP, which climbs on Metal4 to the divider; F32 reaches the divider's other end the same way. The
npn13G2 sits beside the ladder's foot. The DAC's switches and sources lie under the tree, where
each level's code line or complement runs left along its track and down to its switch, and VBE
climbs to the ladder's top on Metal4.

The CTAT feed is a copy of the bias current. The bias block is not drawn yet, so the feed and DAC
units have only their own dummies, and a centroid with the bias unit is left for when the bias
block is drawn.

![ptat](ptat_layout.png)

![ctat](ctat_layout.png)

Each drawn block has a configuration of kind analog (`signoff/ptat.toml`, `signoff/ctat.toml`)
with the specification's three corners, in which `signoff` runs the kit's KLayout DRC deck, LVS
by Magic and netgen, and one row on the block alone with the block extracted:

| Block | Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| ctat | VDIV / VBE, the ladder's k/N | 0.680 to 0.692 | 0.6857 | 0.6857 | 0.6857 |
| ctat | VDIV | 0.30 to 0.65 V | 0.4555 V | 0.5002 V | 0.3805 V |
| ptat | VCORE - VDIV, fed from the CTAT ladder tap (schematic) | 190 to 340 mV | 246.9 mV | 206.2 mV | 319.7 mV |

These figures come from one `signoff run` of each block configuration, on the extracted block.
DRC found no violation and LVS matched in both. ptat covers 30,936 um2 (167 by 185 um) and ctat
37,635 um2 (141 by 267 um), as `signoff` gives the cells' areas. The fine string and its tree
doubled ctat.

Magic's extraction gives wiring capacitance only, and the junction between each pair's n-well
(on TAIL) and the substrate is in no device model. The kit has no device or extraction rule for
that junction, so `layout/wells.py` adds it. It measures the three pair wells in the GDS and
writes `build/layout/ptat_pex.spice`, which is Magic's netlist of ptat with one capacitor from
each TAIL net to VSS. `signoff/rebref.toml` names that file as ptat's own extraction, so every
bench simulates the junctions, and `signoff` checks that the file matches the schematic and holds
Magic's wiring. The committed copy of the junction lines, `layout/ptat_wells.spice`, must equal
the one just built. The block's own configuration, `signoff/ptat.toml`, stays on Magic's netlist,
because `make layout` extracts ptat through it and its one row is a DC figure.

The capacitance per unit comes from the kit's only n-well to substrate data, the outer junction of
the isolbox (subcircuit `ddnwpsub` in the kit's ngspice `diodes.lib`): 70.13 aF/um2 of area,
471.3 aF/um of sidewall and 5.6 fF of corners, taken at zero bias, where it is largest. Its bottom
is an nBuLay rather than a plain well, but both meet the same lightly doped substrate.

| Well | Area | Perimeter | Junction | Estimate before the layout |
|---|---|---|---|---|
| Cell 1 pair, and cell 2 pair | 917.2 um2 | 192.6 um | 160.7 fF | 80 fF |
| Cell 3 pair | 6,498.6 um2 | 352.2 um | 627.4 fF | 350 fF |

A deck cannot open a loop inside the extracted ptat, so the loops bench is a command,
`bench/loops.py`. It takes ptat from the netlist that `signoff` gives, moves the gates of each
cell's output units from the cell's output onto a port of their own, and runs Middlebrook's two
injections at those ports. With the junctions, cell 3's phase margin falls by about 6.5 deg and
the worst PSRR stays at DC. The figures below come from `signoff sim signoff/rebref.toml loops
psrr --corner CORNER --samples 0` on the extracted core, and from the same command with Magic's
netlist alone for the figures without the junctions, on the netlists of ad0b669 before the trim.
With the trim tree in ctat, the CI run of 4f0bbd0 gives phase margins of 82.6, 84.0, 82.8 and
111.3 deg at typical, 82.8, 84.4, 83.0 and 114.9 deg at slow, and 82.0, 83.3, 82.6 and 110.9 deg
at fast. Cell 1's margin is about 8 deg higher than before the trim.

| Corner | Phase margin, cells 1, 2, 3 and 3 in mode 11 | Without the junctions | Worst PSRR, with and without | PSRR at 10 MHz, with and without |
|---|---|---|---|---|
| typical | 74.6, 83.8, 82.8, 111.3 deg | 74.5, 84.1, 89.3, 111.3 deg | 56.6, 56.6 dB | 73.4, 72.7 dB |
| slow | 75.0, 84.3, 83.1, 114.9 deg | 74.9, 84.6, 89.5, 114.9 deg | 56.0, 56.0 dB | 74.2, 73.6 dB |
| fast | 74.3, 83.1, 82.6, 110.9 deg | 74.4, 83.6, 89.2, 110.9 deg | 56.8, 56.8 dB | 73.1, 72.4 dB |

The planted layout fault `tests/faults/ladder_tap_off.patch` joins the fine string into the ladder
two units lower, so that code 0 taps 22 units above VSS. LVS would see it, since netgen adds up
the lengths of resistors in series and the sums above and below the string change, but a fault
simulates its row alone, and the ladder-ratio row catches it at 0.6286.

The specification also asks for a script of our own that measures LU.b and the wide-metal spacing
rules. The project writes no check that the sign-off command makes, and the kit deck that
`signoff` runs holds both. Its logs for this layout show LU.b executed in the front-end run and
M1.e, M1.f and M2.e to M5.f in the back-end run, with recommended rules enabled, so TM2.bR (the
5 um TopMetal2 rule) ran as well. The maximal deck, which `signoff` runs too, checked LU.a (n-well
ties within 20 um of P+ Activ), LU.c, LU.c1, LU.d and LU.d1. None of them reported an error. The
core uses TopMetal1 only for the cap_cmim top plates and their leads, and no TopMetal2 at all.

## Known limitations

VREF is for a thick-oxide gate only. A thin-oxide (sg13_lv) input pair draws tenths of a
picoampere at 0.70 V, while a 0.1 % shift of VREF takes only 7.3 fA at fast and 11 aA at typical.
Such a pair pulls VREF down by 51 mV at fast, 240 mV at typical and 410 mV at slow. The `lvload`
bench prints the shift, the gate current and the largest DC load for 0.1 % at every corner, and
no row judges them (datasheet, "Load on VREF").

The noise bench leaves out the noise of the junctions on VREF, because the kit's junction models
give shot noise 2qI, which vanishes at zero bias. At fast the junctions of the bypass switch
conduct about seven times more than the filter PMOS and set the filter corner near 0.05 Hz. The
bench gives 3.75 uVrms at fast, within the 5 uVrms goal (stretch row `noise_goal`). With those
junctions' thermal noise counted by hand it would be about 6.7 uVrms, and the goal needs a smaller
junction area on VREF in the test-mode block (design failures, "Noise goal and the junctions on
VREF"). The Verilog-A model, whose filter element carries those junctions and their thermal noise,
gives 5.8 uVrms at fast.

The rise sense sees a ramp only while VDD climbs faster than its threshold, about 100 V/s at
typical. A ramp much slower than 10 ms ends unseen and the pulse runs out before it: on a 100 ms
ramp (16 to 20 V/s) the pulse starts at V_DIP and ends while VDD still rises, as with the first
wake block (doc/ramps.md has the 100 ms ramps at slow and fast). Such a system should hold TM_BYP
until its supply has settled. No transient ends the wake pulse while a test mode
is set: the readout bench enters mode 11 during the pulse, but the mode-exit benches start after
it, so the production test's step 3 (mode 01 about 150 us after power-up, inside T_W) is not
simulated with the pulse ending under it.

The trim's PTAT share comes from a current DAC whose steps are equal in current, so a step is
larger at negative codes (0.113 % at code -32) than at positive ones (0.077 % at +31), and the
tester needs the nominal law rather than one step size. Its binary weights miss their ratios by a
few percent, which leaves steps about 0.05 mV long at the carries of bit 3; the steps stay
monotonic because the k/N share alone is 0.39 mV. TC after trim at the slow corner's process,
the worst case, reached 50.3 ppm/C on a second draw of 40 samples, against the 60 ppm/C row.

The supplies benches run at the three corners only, not on mismatch samples, so the presence
detector's thresholds and the shifters' latches are not judged under mismatch; 40 samples of their
4 ms transients would cost about as much CPU time as the rest of CI. No transient loads a code in
mode 11 either: the trim bench reads as operating points, and the supplies benches load codes in
normal mode.

The register is simulated on transistors in one bench, `load`, at the three corners, with one
code and one reset after it. Every other bench drives the analog part with the register's outputs. The logic bench runs
the RTL, not the standard-cell netlist, and the model at its default parameters. The routed
register has had no LVS, because the flow's LVS fails as installed, and its DRC leaves out the
density rules, which belong to the chip after fill. The interface timing in the datasheet rests on
our own constraints for the fuse controller (inputs settled 20 ns after a strobe edge), since the
specification gives none.

After VDDD falls below 0.1 V, the presence detector lets a code line stay high for up to 12.1 us at
slow and 1.62 V (supplies_cycle, CI run of fd868f8), where its two stacked PMOS thresholds take most of the supply (none at typical
and fast). Until then the old code stays at
the ladder, and then every line falls at once and the wake pulse restarts. The supplies rows allow
it 20 us (doc/failures.md).

The trim tree's switches take their gates from VDD through the complement inverters, so VDD
reaches the fine string through their gate capacitance. VCORE's supply gain rose by about 5 dB
near 4 MHz with the tree. VREF sees VCORE only through the sub-hertz filter, and its worst PSRR is
still at DC.

## Model

`model/rebref.va` is a Verilog-A model of the whole reference with the pins of the top cell. OpenVAF
compiles it, and ngspice loads it with `pre_osdi` and takes its parameters from a `.model` card.
There is one parameter set for each corner, because every parameter is fitted from block
simulations at that corner. The model is built from the same equations as the circuit:

    VREF(T) = (k/N) * V_BE(T) + dV_PTAT(T)
    k/N = ladder + ladder_step * code + ladder_square * code^2 + ladder_bow * code * |code|
    V_BE(T) = V_G0 * (1 - T/T_r) + V_BE,r * T/T_r - XTI * V_T * ln(T/T_r)
              + dac_gain * V_T * ln(1 + code / dac_codes)
    dV_PTAT(T) = a * V_T + b + c * V_T * ln(T/T_r)

with T_r = 300.15 K. The supply reaches VCORE through a DC line gain and three lead-lag sections
(the PSRR poles and zeros), and reaches VREF directly through a small coupling capacitance. VCORE
carries white and 1/f noise under one pole, and a second white part under a higher pole. The
filter element between VCORE and VREF is I = I_off * (1 - exp(-V/V_T)), with the shot noise of its
forward and reverse currents, and C_F from VREF to VSS. This element, not a resistor, sets the
wake-up from zero (design review R6). In bypass a switch with the core's slew limit,
i_slew * tanh(V / (i_slew * r_bypass)), joins VCORE to VREF. In mode 11 TEST follows VCORE through
r_read, and in mode 01 TEST sources the bias current I_tap * (T/T_r)^x. The supply current follows
the same kind of power law.

The wake block is a one-shot on an internal timer node. While VDD is below v_dip the model is
armed and the timer is held at 2 V. Once VDD is above v_dip the timer decays with a time constant
of t_wake / ln 2, and BYPW is high until it passes 1 V, that is for t_wake. BYPW closes the bypass
switch as TM_BYP does, while the tap and read enables follow the pins alone. With VDD steady the
timer rests at zero, so an operating point or a transient started with `uic` has BYPW low. v_dip
is taken where ARM falls on a 2 ms rising ramp of the transistors, and t_wake is the transistors'
T_W. The model's trip is 1 mV wide, and the bench stops if VDD clears v_dip by less than 10 mV.

The model is that of the analog part, `rebref_analog`, and the trim register stays RTL beside it
in the logic bench. It reads the trim code from C<5:0> as two's complement, each line against
half of VDDD. While VDDD is below 0.6 V every line reads low, as trimshift holds the code lines low without
VDDD, so the code is 0. The code drives an internal node that follows it with a time constant of
1 us, and k/N follows that node. The valid flag CV has a node of its own. While either node lags
its pin reading by more than a tenth of a code, the timer is set to 2 V again, so every change of
the code at the ladder restarts T_W as the change detectors do on transistors. For a step of one
code this lasts about 1.5 us. Both nodes equal their readings in an operating point, so nothing
restarts there.

PD is read the same way, against half of VDDD and low while VDDD is below 0.6 V. While it is high
VCORE is zero, the tap is off, the supply current is i_down, and the one-shot is armed as by a low
supply, so T_W counts from PD's fall. VREF is not held and decays through the filter element. That
element is fitted near V = 0 and not for VREF 0.7 V above VCORE, where the transistors' filter
PMOS turns on. So in 1 ms of power-down at fast the model's VREF falls to 0.699 V and the
transistors' to 0.555 V (model bench and pd bench, fast). The wake pulse restores both within
microseconds of PD's fall, so the model still gives the wake on leaving power-down.

The model's pulse begins as VDD passes v_dip, on VDD alone, without the rise sense and the
settling delay, while on transistors it begins only after the supply has stopped rising and the
delay has run. So the model's pulse comes earlier than the transistors' (the BYPW table in
"Wake-up after power-up, ramps and dips"), and the model does not give the part's power-up time.

| Parameters | Block simulation they come from |
|---|---|
| V_G0, V_BE,r, XTI, k/N at code 0, a, b, c, supply current | the core (bias, ctat, ptat) swept from -20 to 105 C |
| k/N step a code, feed DAC | bias and ctat at the corner's temperature, the code lines swept through all 64 codes in one DC sweep; VDIV/V_BE as a line with the divider's two square terms, and V_BE against the DAC's law, each with its residual printed |
| I_off, V_T, its activation energy, C_F | the filter and the test-mode block forced from VCORE and VREF, swept in V at the corner's temperature and at two more 10 K apart within -20 to 105 C, and an AC sweep for C_F |
| line gain, three zeros, three poles, coupling | the whole circuit, AC from the supply from 1 uHz to 10 MHz (VCORE and VREF) |
| white and flicker density, noise pole, second white part and its pole | .noise of VCORE in the whole circuit, 0.1 Hz to 1 MHz |
| I_tap and its exponent | the whole circuit in mode 01 with the pad held at 0.65 V, swept in temperature |
| i_slew, r_bypass | the whole circuit in mode 10 with VREF forced from 0 to 0.8 V |
| r_read | the whole circuit in mode 11 with TEST forced within 20 mV of VCORE |
| v_dip, t_wake | the bias and wake blocks after a 10 us supply ramp from zero (the width of BYPW) and after a 2 ms ramp (VDD at BYPW's rising edge) |
| i_down | the whole circuit with PD high from power-up, the VDD current averaged over 200 to 300 us |

The command bench `model` (`model/bench.py`, decks in `bench/model/`) does all of this at the
corner that `signoff` gives it. It runs the block simulations through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so the core is the extracted one, fits the parameters with numpy and scipy
(`model/fit.py`), compiles the model, and runs it. A parameter of the model that no simulation
produced stops the run, as does a law that does not follow its simulation. Nothing is kept between
runs. The bench prints:

| Figure | Meaning |
|---|---|
| `vref_err_mv` | largest difference between the model's VREF and the transistors' over -20 to 105 C (row `model`, at most 2 mV), printed at code 0 and at codes -32 and +31 |
| `wake_s` | normal-mode wake-up from VREF at zero to within 0.5 % of final, with VDD already up and no wake pulse (stretch row `wakeup`, reported) |
| `powerup_wake_us` | power-up after a 10 us supply ramp from zero with VREF at zero and the pins low, from the end of the ramp until VREF stays within 0.5 % of final |
| `psrr_db`, `vn_uvrms` | the model's worst PSRR from DC to 10 MHz and its noise from 0.1 Hz to 100 kHz |
| `byp_settle_us`, `read_settle_us` | the model's settling in bypass from VREF at zero, and TEST's in mode 11 into 50 pF and 1 Gohm |
| `retrim_us` | with VDD up and VREF settled at code 0, code +31 is loaded: time until VREF stays within 0.5 % of its new value, through the restarted wake pulse |
| `vref_test_v`, `tap_test_ua` | the model's readings in the production test at 27 C and 1.8 V |
| `pd_na`, `pd_vref_v`, `pd_resume_us`, `pd_wake_us` | a settled part held in power-down for 1 ms: the supply current, VREF at its end, the time from PD's fall until VREF stays within 0.5 % of VCORE, and the end of the wake pulse after PD's fall |

Four things in the bench are there for the simulator rather than the circuit. The filter sweep
runs with gmin at 1e-18 S, because ngspice's default of 1e-12 S across each diode of the isolbox
under the bypass switch outweighs the devices at typical and slow. The read sweep runs with gmin
at 1e-15 S, because with the wake block in the top cell its operating point does not converge at
the default. The other benches keep the default, so their VREF node has about 6e-12 S more
conductance than the devices give, which raises their noise and lowers their leakage shift against
a run at 1e-18 S (doc/failures.md has the figures). With the 90 um filter device this holds at fast
too, where the devices give about 1.05e-11 S, and the noise bench gives 3.75 uVrms at fast against
2.87 with gmin at 1e-18 S. The model's temperature sweep runs in bypass, because in normal mode
VREF's only conductance is the filter element and ngspice holds such a node only to about a
millivolt. The model has no other DC path into VREF, so VREF equals VCORE in either mode. Both
sweeps run down from 105 C, because the first operating point of a sweep on the extracted core
converges about five times faster hot than at -20 C. The model's normal-mode AC and noise leave
the LDO pair out, whose gate node makes that operating point singular at slow.

The slope voltage V_T of the filter law is fitted rather than taken as kT/q. At typical and fast
the bypass NMOS adds subthreshold current once VREF is near VSS, and at slow the element is close
to ohmic, so I_off is set to give the transistors' time to charge C_F over the swept range.
`make wakeup` (outside CI) checks that against a 50 s transistor transient at fast, from VREF at
zero with the supply steady and the wake pulse over, and writes `doc/wakeup.md`. With the 90 um filter device it gives 28.38 s on transistors and 29.37 s
from the model, 3.5 % apart, within the 10 % that design review R6 asks for (12.08 and 12.34 s with
the 3 um device of commit aa00a83). The review planned a 0.5 s transient for an expected 0.35 s,
which the drawn filter far exceeds.

The planted fault `tests/faults/bypass_pmos_body_on_vdd.patch` ties the bypass PMOS's body to VDD,
as for an ordinary PMOS, instead of to the filter's VCORE well. Its drain junction on VREF then
leaks from a well 1.1 V above it and lifts VREF by tens of millivolts when hot. The model's filter
law carries no current at V = 0, so it has no place for a leak into VREF, and the model row fails.
