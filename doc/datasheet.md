# rebref datasheet

rebref is a 0.70 V voltage reference for IHP SG13G2 that feeds the error amplifier of the LDO
powering a clock PLL. It is a sub-bandgap reference without an amplifier: an npn13G2 junction and
an rhigh k/N ladder give the falling term, three stacked subthreshold differential cells add the
rising one, and a cut-off PMOS with 40 pF of cap_cmim filters the result. The output VREF is a
node of very high impedance and must drive a MOS gate only. Its integrated noise is the main
figure. After every power-up and supply dip a wake block bypasses the slow filter by itself for a
few hundred microseconds, so VREF follows VCORE without help from the system beyond a quiet supply
while it does. A test mode bypasses the filter on demand and copies the bias current to a TEST pad,
so that a tester can check the part in microseconds.

The supply is 1.62 to 1.98 V and the junction temperature -20 to 105 C. VREF is trimmed once, in
production, through the k/N ratio of the ladder, to 0.7000 V within 0.1 %. The trim code is held
in a small register in the SoC's 1.2 V logic domain (VDDD), which the SoC loads once at boot.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | output | filtered reference for the LDO's sg13_hv input pair (a MOS gate only, see "Load on VREF") |
| TM_BYP | input, weak pull-down | bypasses the filter when high |
| TM_ITAP | input, weak pull-down | puts the bias current (mode 01) or VCORE (mode 11) on TEST when high |
| TEST | output | test pad, off in normal mode |
| VDDD | supply | 1.08 to 1.32 V, the SoC's logic supply, for the trim register only |
| RST_N | input, VDDD levels | clears the trim register to code 0 while low |
| TRIM_LD | input, VDDD levels | the first rising edge after RST_N loads TRIM<5:0> and locks the register |
| TRIM<5:0> | inputs, VDDD levels | trim code, two's complement |
| PD | input, VDDD levels | powers the reference down while high; no pull-down, reads low while VDDD is off |

The trim pins and PD swing from VSS to VDDD and must never be driven above VDDD. The test pins
swing from VSS to VDD, and each has a pull-down sized to draw about 1 uA while the pin is held
high, so a floating test pin leaves the part in normal mode.

| TM_BYP | TM_ITAP | Mode | VREF | TEST |
|---|---|---|---|---|
| 0 | 0 | normal | filtered VCORE, bypassed for T_W after power-up and dips | off |
| 1 | 0 | bypass | VCORE through the bypass switch, settles in microseconds | off |
| 0 | 1 | current tap | filtered VCORE | copy of the bias current, into a pad held at 0.3 to 1.0 V |
| 1 | 1 | read | VCORE through the bypass switch | VCORE through a switch and 50 kohm, for a meter of at least 1 Gohm |

## Electrical characteristics

VDD 1.62 to 1.98 V, junction -20 to 105 C, VREF loaded by the LDO input pair (20u/2u sg13_hv
NMOS), unless stated otherwise. Min and max are the worst of the three corners of the
specification: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, passives wcs) and fast (ff,
1.98 V, 105 C, passives bcs). Mismatch figures come from 40 seeded samples at typical. PSRR and
noise are for normal mode once the wake pulse has ended. The figures after a power-up, a dip, a
code load or a return from power-down hold on a quiet supply while the pulse runs (see "Power-up
and supply dips").

The sources are:
- **CI**: `signoff run signoff/rebref.toml` from a clean clone of commit fd868f8, whose spec
  check met every row (README, "Results"), at code 0 unless a code is named. The core (ctat and
  ptat) is extracted from its layout with capacitance only, the pair wells' junctions added and
  the rhigh bodies held through 1 Gohm, bias, filter, testmode, wake and trimshift are schematic,
  and the trim register is its netlist of standard cells.
- **Plots**: the runs of `make datasheet-plots` at commit d981dd7, whose netlists are those of
  fd868f8, which run the tc, noise, psrr, settle and model benches at each corner with `signoff
  sim` (core extracted, other blocks schematic) and draw the curves with `doc/plots.py`.
- **Model**: the `model` bench of the CI run, the Verilog-A model fitted at each corner.
- **Wake-up**: `make wakeup` with the 90 um filter device (doc/wakeup.md).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | at the corner's temperature | 0.7003 | 0.7028 | 0.7070 | V | CI, dc |
| VREF at -20 and 105 C | each process corner | 0.7003 | | 0.7094 | V | CI, tc |
| VREF spread, sigma/mean | 27 C, mismatch | | 0.35 | | % | CI, dc |
| Temperature coefficient, box method | -20 to 105 C, code 0 | | 11.8 | 27.6 | ppm/C | CI, tc |
| Line regulation | DC | | 1.48 | 1.58 | mV/V | CI, psrr |
| PSRR, worst from DC to 10 MHz | | 56.0 | 56.6 | | dB | CI, psrr |
| Integrated noise | 0.1 Hz to 100 kHz | | 1.09 | 3.75 | uVrms | CI, noise |
| Integrated noise, model | 0.1 Hz to 100 kHz | | 0.17 | 5.8 | uVrms | Model |
| Quiescent current | 1.8 V, 27 C, normal mode, after the wake pulse | | 6.56 | | uA | CI, startup |
| Settling in bypass | to 0.5 %, after a 10 us supply ramp | | 21.4 | 33.3 | us | CI, settle |
| Settling in bypass, model | to 0.5 %, VREF from zero with the core up | | 21.2 | 27.4 | us | Model |
| Wake pulse width T_W | after a 10 us supply ramp | 123 | 171 | 223 | us | CI, powerup |
| The same, mismatch | 27 C, 40 samples | 164 | | 179 | us | CI, powerup |
| Wake trip point V_DIP | rising supply, where ARM falls | 0.93 | 1.21 | 1.40 | V | Model fit of the wake block |
| End of the wake pulse | after the end of a 10 us ramp | 368 | 453 | 539 | us | CI, powerup |
| VREF - VCORE after power-up | 1 ms after a 10 us, 1 ms or 10 ms ramp, pins low | | 0.0013 | 0.0015 | % | CI, powerup and ramp |
| Power-up | After a power-up VREF stays near 0 V until the wake pulse begins (see "Power-up and supply dips"), then settles as in bypass | | | | | |
| VREF after a 20 us dip | 300 us after the dip, to 1.4, 1.2, 1.0, 0.6 or 0 V | | | 0.0015 | % | CI, dip and dip_shallow |
| Largest excursion of VREF after a 20 us dip | from the dip's end, dips to 1.4, 1.2 and 1.0 V | | | 0.014 | % | CI, dip_shallow |
| Lowest VREF in a 20 us dip | dips to 1.4, 1.2 and 1.0 V | | | 0.035 | % | CI, dip_hold |
| Normal-mode wake-up through the filter alone, model | to 0.5 %, VREF from zero, no wake pulse | 29.4 s | 7.0 h | 20.5 h | | Model |
| Bias current, copied to TEST | mode 01, pad 0.3 to 1.0 V | 0.375 | 0.499 | 0.708 | uA | CI, itap |
| TEST current against the bias current | mode 01, pad 0.3 to 1.0 V | | | 0.105 | % | CI, itap |
| The same, mismatch | 27 C | | | 1.69 | % | CI, itap |
| VREF read on TEST against normal-mode VREF | mode 11, meter 1 Gohm, 50 pF | | | 0.0097 | % | CI, readout |
| The same, mismatch | 27 C | | | 0.0079 | % | CI, readout |
| TEST settling in mode 11 | to 0.5 %, meter 1 Gohm, 50 pF | | | 29.5 | us | CI, readout |
| VREF shift from TM_BYP, TM_ITAP or leakage | DC | | | 0.000031 | % | CI, pins |
| VREF after leaving the test modes | 50 us after the last change | | | 0.0083 | % | CI, modes, modes_read, modes_sequence |
| Model against transistors, VREF | -20 to 105 C, codes 0, -32 and +31 | | | 0.31 | mV | Model |

The noise and PSRR benches run with ngspice's default gmin, which places about 6e-12 S across the
filter at the isolbox under the bypass switch. At typical and slow that conductance, not the
devices, sets the filter's corner in those benches, so their noise is pessimistic there. The model
takes the filter element from a sweep with gmin at 1e-18 S and gives the lower noise in the table.
At fast the swept element includes the junctions of the bypass switch on VREF, which conduct more
than the 90 um filter PMOS. The model gives their conductance its thermal noise, 5.8 uVrms, while
the noise bench, whose junction models are silent at zero bias, gives 3.75 uVrms. The worst PSRR is
at DC in both, where the filter plays no part. The model's wake-up times use the same physical
filter element. A 50 s transistor transient at fast gives 28.38 s against the model's 29.37 s.

The curves below come from the Plots runs, on the netlists of commit fd868f8:

![VREF against temperature](vref_temperature.png)

![Noise density at VREF](noise_density.png)

![PSRR](psrr.png)

![Bypass settling](bypass_settling.png)

The PSRR curves of the transistors flatten near 75 dB because the bench puts the same ripple on the
LDO pair's supply, which couples onto VREF through the pair's gate capacitance. The model's small-signal runs
leave the pair out and show only the reference's own coupling. The transistor noise keeps a floor
of about 0.15 nV/rtHz above 1 kHz, which the noise bench's device list puts on the rhigh units of
the CTAT ladder. The model reaches VREF only through its filter and does not show it. Up to
100 kHz the floor adds about 0.05 uVrms.

## Production test

The part is tested at 1.8 V and room temperature (27 C in the model). The sequence below settles
VREF through the bypass, reads it on TEST, and then reads the bias current.

| Step | TM_BYP | TM_ITAP | Tester action | Wait before reading | Limits |
|---|---|---|---|---|---|
| 1. Power up and bypass | 1 | 0 | ramp VDD to 1.8 V | 50 us | |
| 2. Read VREF | 1 | 1 | PMU measures voltage on TEST, at least 1 Gohm and at most 50 pF | 100 us | 0.688 to 0.718 V |
| 3. Read the bias current | 0 | 1 | PMU forces 0.65 V on TEST and measures current | 50 us | 0.41 to 0.61 uA |
| 4. Leave test | 0 | 0 | release TEST | 50 us | |

The wait times cover the slowest corner. In bypass VREF settles within 25.7 us of the end of a
10 us supply ramp on transistors, and within 23.3 us from zero in the model, so step 1 allows
50 us. TEST settles into 50 pF within 29.4 us in mode 11 on transistors and within 18.6 us in the
model, so step 2 allows 100 us. No bench times the tap current after the change from mode
11 to mode 01, and the model switches the tap without delay, so step 3 allows 50 us plus the PMU's
own settling. VREF is within 0.0083 % of its normal-mode value 50 us after the last mode change.
The wake pulse that follows the power-up closes the same bypass switch as TM_BYP and touches
nothing else, so it changes nothing in this sequence.

The limits are the model's readings at 27 C and 1.8 V at each process corner (the model bench of
the CI run), widened by four sigma of mismatch. The sigmas come from the 40 mismatch samples of the
same run at typical: VREF from the dc bench, and the bias current that the itap bench copies to
TEST.

| Reading | Model, fast | Model, typical | Model, slow | Mismatch sigma | Limits |
|---|---|---|---|---|---|
| VREF on TEST, mode 11, code 0 | 0.69942 V | 0.70227 V | 0.70689 V | 2.72 mV (0.39 %) | 0.688 to 0.718 V |
| TEST current, mode 01 at 0.65 V | 0.5651 uA | 0.4991 uA | 0.4457 uA | 2.0 % | 0.41 to 0.61 uA |

The VREF window lies inside the specification's 0.63 to 0.77 V for every corner. A part outside it
is far from its population and should be rejected even if its VREF would still pass. The read path
costs at most 0.0097 % (0.07 mV), and the tester's temperature matters little: 32 ppm/C at worst
gives 0.07 mV for 3 C.

The meter on TEST in mode 11 must force zero current. TEST reaches VCORE through 70 to 97 kohm
(the model's r_read at fast and slow: cell 3's output resistance, the read switch and the 50 kohm
that limits the pad's inrush), so a 10 Mohm voltmeter would read about 1 % low.

## Trim

VREF is trimmed once. Six bits in two's complement pick one of 64 taps on a fine string around the
nominal k/N tap and, with the same code, the current into the CTAT diode, so that each step moves
the CTAT and the PTAT term together. Code 0 is the untrimmed point, so a part whose register is
reset or never loaded, or whose VDDD is off, sits at its untrimmed VREF. Each
change of the code at the ladder starts the wake pulse again, so VREF follows a new code through
the bypass within microseconds and then returns to the filter.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Code step | each of the 63 steps, 27 C, 1.8 V | 0.077 | | 0.113 | % of 0.7 V | trim_steps, typical |
| Nominal law, for the trim search | shift of VREF at a code | | 0.388 mV x code + 15.89 mV x ln(1 + code / 70.95) | | | fitted to trim_steps |
| VREF at code -32, against code 0 | 27 C, 1.8 V | | -3.12 | | % | trim_steps, typical |
| VREF at code +31, against code 0 | 27 C, 1.8 V | | +2.53 | | % | trim_steps, typical |
| Untrimmed VREF, against 0.7000 V | 27 C, 1.8 V, 40 samples at each corner | -0.77 | | +2.06 | % | CI, trim |
| VREF after the trim, against 0.7000 V | 27 C, 1.8 V, each process corner | | | 0.045 | % | CI, trim |
| The same, mismatch | 40 samples at each corner, two draws | | | 0.068 | % | CI, trim; seed 2 |
| Box TC after the trim | -20 to 105 C, each process corner | | 11.4 | 24.3 | ppm/C | CI, trim |
| The same, mismatch at typical | 40 samples, two draws | | | 30.4 | ppm/C | CI, trim; seed 2 |
| The same, mismatch at the slow corner's process | 40 samples, two draws | | | 50.3 | ppm/C | CI, trim; seed 2 |
| The same, mismatch at the fast corner's process | 40 samples, two draws | | | 34.7 | ppm/C | CI, trim; seed 2 |
| VREF 1 ms after a code is loaded, against its new value | normal mode, codes -21 and +21 | | | 0.0015 | % | CI, supplies and supplies_cycle |

The trim figures are from the trim bench of the CI run of fd868f8 on the extracted core (CI's draw:
TC after trim at most 25.9, 44.5 and 34.7 ppm/C at typical, slow and fast), and from `make
trim-draw` (seed 2) on the netlists of commit e757e12, before the wake block and PD changed: at
most 30.4, 50.3 and 31.0 ppm/C. On e757e12 CI's own seeds had given at most 25.1, 42.6 and
38.2 ppm/C. A step of the
k/N ratio alone would tilt VREF's temperature curve by about 24 ppm/C for each percent that it
moves VREF, because it scales the CTAT term. The current step moves V_BE by a PTAT amount as well,
which matches the errors that the trim removes, so the parts that read high at the slow corner's
process no longer end with the highest TC.

### Trim procedure

The trim follows step 2 of the production test, at 1.8 V and 27 C, with the register in the SoC
loaded over its own interface.

| Step | Mode | Action | Wait | Pass |
|---|---|---|---|---|
| 1 | 11, code 0 | read VREF on TEST as in step 2 of the production test | 100 us | 0.688 to 0.718 V |
| 2 | | code = the code from -32 to +31 whose nominal shift brings the reading nearest 0.7000 V | | |
| 3 | 11 | assert and release RST_N, set TRIM<5:0> to the code, one rising edge on TRIM_LD | 100 us | |
| 4 | 11 | read VREF on TEST again | 100 us | 0.6993 to 0.7007 V |
| 5 | | write the code into the SoC's fuses, which load it at every boot | | |

In mode 11 the bypass is closed already, so after a load TEST should settle as after a mode change
(29.4 us at worst into 50 pF). No transient loads a code in mode 11, though: the trim bench takes
its readings as operating points, and the supplies benches load codes in normal mode. Step 4's
window is 0.1 % of 0.7000 V. A part that fails it has a step far from nominal and should be
rejected.

## Trim register

The code is held in a register of the kit's 1.2 V standard cells, powered from VDDD. While RST_N
is low the code is 0 and the register is open. The first rising edge of TRIM_LD after RST_N is
released loads TRIM<5:0> and locks the register, so later edges and later changes of TRIM do
nothing until RST_N is asserted again. No clock runs in normal operation.

| Parameter | Conditions | Min | Max | Unit | Source |
|---|---|---|---|---|---|
| TRIM<5:0> and RST_N stable before the rising edge of TRIM_LD | slow and fast, 5 % derate | 80 | | ns | flow constraints, met with positive slack |
| TRIM<5:0> and RST_N held after the rising edge of TRIM_LD | the same | 0 | | ns | the same |
| TRIM_LD period, if strobed more than once | | 100 | | ns | the same |
| Worst setup or hold slack at slow, 1.08 V, 125 C | routed, extracted wiring | 0.386 | | ns | CI, flow |
| Worst setup or hold slack at fast, 1.32 V, -40 C | the same | 0.102 | | ns | CI, flow |
| VREF against VCORE 1 ms after a load through the register | from power-up with RST_N low, code -21 | | 0.0015 | % | CI, load |
| VREF 1 ms after RST_N, against VCORE and against VREF before the load | after code -21 | | 0.0015 | % | CI, load |

RST_N must be low while VDDD comes up (see "Logic supply"). A part is loaded at every boot in
three steps: RST_N released with TRIM_LD low, TRIM<5:0> set to the fused code, one rising edge on
TRIM_LD. Each load and each reset changes the code at the ladder and so restarts the wake pulse.

## Logic supply

VDDD only feeds the trim register and the pins of its domain. A presence detector in rebref gates
the seven code lines and PD together, so with VDDD off or falling, at any VDD, the code at the
ladder is 0, CV is low and the part is not powered down, and nothing draws static current in
either state.

| | Fast | Typical | Slow | Source |
|---|---|---|---|---|
| VDDD at which the code lines are released, rising | 0.53 to 0.57 V | 0.66 to 0.69 V | 0.75 to 0.78 V | 1 ms VDDD ramps of the block alone, VDD 1.62 to 1.98 V (schematic, not a project bench) |
| VDDD at which the lines fall together, slowly falling | 0.39 to 0.47 V | 0.37 to 0.50 V | 0.14 to 0.45 V | the same |
| Time with a line high after VDDD falls below 0.1 V in 10 us | 0 | 0 | 12.1 us | CI, supplies_cycle |
| VREF 1 ms after each VDDD event, against VCORE | 0.0006 % | 0.0014 % | 0.0015 % | CI, supplies and supplies_cycle |

The rules for the system are few:
- VDDD may come up before or after VDD, and may go off while VDD stays up.
- RST_N must be low while VDDD comes up, as the SoC's own power-on reset holds it. The register
  then starts at code 0, and the code must be loaded again from the fuses. Each load restarts the
  wake pulse, so VREF follows the code through the bypass within microseconds. A register that
  comes up with RST_N high holds an unknown code, and may hold CV high so that no load is taken.
- A slow VDDD decay needs nothing from the system: the lines hold the loaded code until VDDD is
  below the falling threshold, then fall together, and the wake pulse takes VREF back to its
  untrimmed value.

## Power-up and supply dips

Nothing is required of the system after a power-up, a supply ramp or a dip beyond a quiet supply
while the pulse runs. The wake block closes the filter bypass by itself once the bias loop runs,
VDD is above V_DIP, the supply has stopped rising and a short settling delay has passed, and opens
it again at the end of T_W. A rise sense on VDD holds the timer and the delay clear while the
supply still climbs faster than about 100 V/s (150 V/s at fast), so ramps of 10 us to 10 ms end
before the pulse begins. A rise has to exceed about 10 mV before it counts, so 10 mV of ripple
peak to peak never holds the bypass closed. During a dip the bypass stays open and C_F holds VREF,
and after the dip the delay lets VCORE recover from its overshoot before the bypass closes. A dip
deep enough to stop the bias loop (below about 1 V) pulls VREF down through the filter PMOS, and
the pulse that follows restores it.

While BYPW is high VREF follows VCORE, with VCORE's own supply rejection and noise, and when the
pulse ends C_F keeps VCORE's value of that moment. Supply ripple during the pulse therefore stays
on VREF as an offset as large as VCORE's ripple, until the filter lets it go. The same holds for
the pulse after a code load or a return from power-down. Apart from the ripple row, which checks
only that ripple does not hold BYPW high, the figures of this section hold on a quiet supply.

The figures below are from the CI run of fd868f8, on the schematic wake block with the core
extracted, without mismatch.

| | Fast | Typical | Slow | Source |
|---|---|---|---|---|
| BYPW after a 10 us ramp, start to end, from the start of the ramp | 255 to 378 us | 291 to 463 us | 326 to 549 us | powerup |
| End of BYPW after the end of a 10 ms ramp | 233 us | 329 us | 417 us | ramp |
| VREF - VCORE 1 ms after a 10 us, 1 ms or 10 ms ramp | 0.00045 % | 0.0013 % | 0.0015 % | powerup, ramp |
| Largest excursion of VREF after a 20 us dip to 1.4, 1.2 or 1.0 V | 0.022 % | 0.015 % | 0.012 % | dip_shallow |
| BYPW high after 650 us with 10 mV of ripple at 10 kHz or 1 MHz | 0 us | 0 us | 0 us | ripple_10k, ripple_1m |

A supply ramp much slower than 10 ms (below about 100 V/s) is not seen by the rise sense, and
the pulse can end before the ramp does. Such a system should hold TM_BYP until its supply has
settled.

TM_BYP is for production test. It closes the same switch, so it can also be held high by a system
that wants VREF to follow VCORE at once.

Without the wake block, the model's normal-mode wake-up from zero through the filter alone would
take 29.4 s at fast, 7.0 h at typical and 20.5 h at slow.

## Power-down

PD high stops the bias loop and everything that it feeds, and VREF is no longer held. The SoC
drives PD like RST_N. It has no pull-down, and while VDDD is off it reads low, so the part runs.
Leaving power-down needs nothing from the system beyond a quiet supply while the wake pulse runs
(see "Power-up and supply dips"). The bias loop restarts as soon as PD falls, and the wake block,
which stays armed through power-down, then bypasses the filter for T_W as after a power-up.

| | Fast | Typical | Slow | Source |
|---|---|---|---|---|
| VDD current in power-down | 5.5 nA | 0.38 nA | 0.34 nA | pd |
| VDDD current in power-down, PD pin included, trim register excluded | 0.21 nA | 0.24 pA | 0.01 pA | pd |
| VREF at the end of 1 ms in power-down | 0.557 V | 0.699 V | 0.707 V | pd |
| Start of the wake pulse after PD falls | 25 us | 34 us | 45 us | pd |
| T_W after PD falls | 123 us | 171 us | 223 us | pd |
| VREF - VCORE 1 ms after PD falls | 0.00046 % | 0.0013 % | 0.0015 % | pd |
| PD held high through power-up, VREF - VCORE 1 ms after PD falls | 0.00046 % | 0.0013 % | 0.0015 % | restart |
| The same, start of the wake pulse after PD falls | 130 us | 157 us | 183 us | restart |

The figures come from the pd and restart benches of the CI run of fd868f8, with the core extracted
and the other blocks schematic. The pd bench powers the part up with the pins low and holds PD high
for 1 ms from 700 us, after the power-up's wake pulse, and the currents are averaged over the last
200 us of that. The restart bench brings VDDD up with PD high and then VDD, so the bias loop never
runs and C_F is never charged, and releases PD 70 us after VDD has settled; there the wake pulse
starts later after PD falls than it does after a power-down of a running part. The power-down budget is 20 nA at typical, and the rows allow 0.5 uA on each supply at
every corner.

## Load on VREF

VREF must drive the gate of a thick-oxide (sg13_hv) MOS device and nothing else. Its only DC paths
run to VCORE, through the filter PMOS and the junctions of the open bypass switch, all at zero
bias. A DC current into or out of VREF shifts it by that current over their conductance, so a
shift of 0.1 % (0.70 mV) takes only the currents below. The lvload bench forces the filter and
test-mode blocks 0.70 mV apart with gmin at 1e-18 S and prints the current as `load_limit_fa`.
The model's filter law, I_off * (1 - exp(-V/V_T)) at V = 0.70 mV with the parameters that the
model bench fits at each corner, gives a similar figure. At every corner the bypass switch's
junctions carry most of the current (6.4 of the 7.3 fA at fast).

| Corner | Largest DC load for 0.1 % | Model law at 0.70 mV |
|---|---|---|
| fast | 7.3 fA | 5.5 fA |
| typical | 11 aA | 7.6 aA |
| slow | 2.3 aA | 2.3 aA |

A thin-oxide (sg13_lv) gate is not a suitable load. The lvload bench also loads VREF with an LDO
input pair of 20u/2u sg13_lv devices on the 1.2 V supply. Held at 0.70 V its gate draws far more
than the limits above, so VREF falls until the gate current has dropped to what the junctions
and the filter pass:

| Corner | Gate current at 0.70 V | VREF shift | Gate current once settled |
|---|---|---|---|
| fast | 1.40 pA | -51 mV (-7.3 %) | 0.38 pA |
| typical | 0.46 pA | -240 mV (-34.2 %) | 1.3 fA |
| slow | 0.11 pA | -410 mV (-58.1 %) | 1.3 fA |

Both tables come from `signoff sim signoff/rebref.toml lvload --corner typical,slow,fast
--samples 0` and the model bench at the same corners, with the 90 um filter device, schematic
filter, testmode and bias, and the core extracted.

The kit's thick-oxide sg13_hv gate draws no DC current in the models, so the LDO's input pair is a
suitable load. VREF must not reach a pad, a probe, an ESD structure or any junction outside its own
well. Capacitance on VREF adds to the 40 pF of C_F, so it slows the bypass settling and the
wake-up in proportion but does no other harm. The LDO pair's gate is about 0.2 pF.
