# rebref

rebref is a 0.70 V sub-bandgap voltage reference for IHP SG13G2 with no amplifier in it. It feeds
the error amplifier of the LDO that powers a clock PLL, so its main figure is integrated output
noise. One diode-connected npn13G2 gives V_BE, an rhigh ladder scales it by k/N = 24/35, and three
stacked subthreshold differential cells add a PTAT term of about 82 mV each:

    VREF = (k/N) * V_BE + 3 * n * V_T * ln(K)

A cut-off PMOS and 40 pF of cap_cmim low-pass the result. A wake block closes a bypass across that
slow filter after every power-up, slow supply ramp, supply dip and power-down, so VREF follows
VCORE without help from the system beyond a quiet supply while the bypass is closed (datasheet,
"Power-up and supply dips"). A one-time trim of k/N, loaded at boot from a register in the
SoC's 1.2 V logic domain, sets VREF to 0.7000 V within 0.1 %. PD, in the same domain, powers the
reference down while the PLL sleeps. A production test mode bypasses the filter on demand and
copies the bias current onto a TEST pad. The technique is the sub-bandgap chapter (sections 4.1
and 4.2) of A. Pathy, "Low Supply Voltage, Low Quiescent Current, High PSRR Reference Current and
Reference Voltage Generation Circuits for Low Power Applications", MS thesis, IIIT Hyderabad, 2024.

```
 VDD ─┬─────────────┬──────────────────┬──────────────────────────┬────────────┐
      │             │                  │                          │            │
   [bias]──PB────[ctat]──VDIV────►[ptat]──VCORE──┬──[filter]──────┴── VREF ──► LDO input pair
   beta-mult.    npn13G2, rhigh   3 stacked      │  cut-off PMOS   │
   rppd, start-up ladder, 64 fine diff. cells    │  and cap_cmim   │
      │  NB ▲    taps and tree ▲                 └──[testmode]─────┘
      │   │ │PDH               │ T<5:0>             bypass (TM_BYP or BYPW), read switch (mode 11),
      │   └─┼►[wake]──BYPW─────┼─────────────►     current tap (TM_ITAP) ──► TEST
      │     │ supply monitor,  │ T<5:0>, TV
      │     │ rise sense, timer ◄──┤ PDH
      │     └──────────── [trimshift] 8 level shifters, gated by VDDD presence
      │                                ▲ C<5:0>, CV          ▲ PD
 VDDD ─────────────────────── [trim register] 6-bit code and CV ◄── RST_N, TRIM_LD, TRIM<5:0>
      │                        standard cells
 VSS ─┴────────────────────────────────────────────────────────────────────────┘
```

The design, block by block, is in `doc/design.md`, the figures a user needs in `doc/datasheet.md`,
the design review in `doc/design_review.rst` and the design failures with their fixes in
`doc/failures.md`.

## Results

The figures below come from one run of `.ci/run` (`signoff run` on each configuration) on a clean
clone of commit fd868f8. "Core extracted" means ctat and ptat simulated from their layout
(capacitance, the pair wells' junctions added, the rhigh bodies held through 1 Gohm), with bias,
filter, testmode, wake and trimshift as schematic; `signoff` labels these rows "schematic" in its
own table because five blocks are still undrawn. "Whole IP" adds the trim register as its netlist
of standard cells, and "model" is the Verilog-A model fitted in the same run. The corners are the
specification's three: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, passives wcs) and fast
(ff, 1.98 V, 105 C, passives bcs). The worst corner is given, and rows with mismatch run 40 seeded
samples. Every bench runs at code 0 unless it sets a code.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| VREF at typical | 0.665 to 0.735 V | 0.703 V | typical | core extracted |
| VREF at every corner | 0.63 to 0.77 V | 0.700 to 0.707 V | fast, slow | core extracted |
| Integrated noise, 0.1 Hz to 100 kHz | at most 40 uVrms | 3.75 uVrms | fast | core extracted |
| Worst PSRR, DC to 10 MHz | at least 32 dB | 56.0 dB | slow | core extracted |
| Box-method TC, -20 to 105 C, code 0 | at most 100 ppm/C | 27.6 ppm/C | slow | core extracted |
| VREF sigma/mean, 40 mismatch samples | at most 0.008 | 0.00351 | typical | core extracted |
| Quiescent current, after the wake pulse | at most 10 uA | 6.56 uA | typical | core extracted |
| Settling in bypass after a 10 us ramp | at most 50 us | 33.3 us | slow | core extracted |
| TEST current against the bias current | at most 3 % | 0.105 % | fast | core extracted |
| The same, 40 mismatch samples | at most 3 % | 1.69 % | typical (40 samples) | core extracted |
| VREF shift from TM_BYP | at most 0.1 % | 3.1e-05 % | fast | core extracted |
| VREF shift from TM_ITAP | at most 0.1 % | 6.7e-06 % | slow | core extracted |
| VREF shift from leakage through the filter | at most 0.1 % | 3e-05 % | fast | core extracted |
| Start-up, VCORE 190 us after the ramp | 0.63 to 0.77 V | 0.700 to 0.707 V | fast, slow | core extracted |
| Start-up after a power-up held in PD: VCORE 50 us after PD falls | 0.63 to 0.77 V | 0.700 to 0.706 V | fast, slow | core extracted |
| The same: VREF - VCORE 1 ms after PD falls | at most 0.05 % | 0.00152 % | slow | core extracted |
| Phase margin of each PTAT cell, normal mode and mode 11 | at least 45 deg | 74.6 deg | typical | core extracted |
| VREF read on TEST in mode 11 | at most 0.1 % | 0.00968 % | slow | core extracted |
| The same, 40 mismatch samples | at most 0.1 % | 0.00787 % | typical (40 samples) | core extracted |
| TEST settling in mode 11, 50 pF and 1 Gohm | at most 50 us | 29.5 us | slow | core extracted |
| VREF 50 us after the last mode change, 10-11-01-00 | at most 0.1 % | 0.0083 % | slow | core extracted |
| The same, 10-11-00 | at most 0.1 % | 0.00808 % | slow | core extracted |
| The same, every other change in one sequence | at most 0.1 % | 0.00164 % | fast | core extracted |
| VCORE 300 us after 20 us dips to 0.6 and 0 V | 0.63 to 0.77 V | 0.700 to 0.707 V | fast, slow | core extracted |
| VREF 300 us after those dips, against before | at most 0.1 % | 0.00146 % | slow | core extracted |
| VCORE 300 us after 20 us dips to 1.4, 1.2 and 1.0 V | 0.63 to 0.77 V | 0.700 to 0.707 V | fast, slow | core extracted |
| VREF 300 us after those dips, against before | at most 0.1 % | 0.00146 % | slow | core extracted |
| Lowest VREF in the dips to 1.4, 1.2 and 1.0 V, against before | at most 0.1 % | 0.0346 % | slow | core extracted |
| Largest excursion of VREF from the end of those dips, against before | at most 0.1 % | 0.0215 % | fast | core extracted |
| VREF - VCORE 1 ms after a 10 us supply ramp | at most 0.05 % | 0.00152 % | slow | core extracted |
| The same, 40 mismatch samples | at most 0.05 % | 0.00145 % | typical (40 samples) | core extracted |
| VREF - VCORE 1 ms after a 1 ms supply ramp | at most 0.05 % | 0.00152 % | slow | core extracted |
| VREF - VCORE 1 ms after a 10 ms supply ramp | at most 0.05 % | 0.00152 % | slow | core extracted |
| BYPW high from 650 us to 1 ms, 10 mV of 10 kHz ripple | 0 us | 0 us | every corner | core extracted |
| The same, 10 mV of 1 MHz ripple | 0 us | 0 us | every corner | core extracted |
| Width of the wake pulse BYPW | 100 to 400 us | 122.8 to 222.6 us | fast, slow | core extracted |
| The same, 40 mismatch samples | 100 to 400 us | 164.2 to 179.4 us | typical (40 samples) | core extracted |
| VDD current in power-down | at most 500 nA | 5.53 nA | fast | core extracted |
| VDDD current in power-down, PD pin included, trim register excluded | at most 500 nA | 0.212 nA | fast | core extracted |
| Both together, against the 20 nA budget (stretch), trim register excluded | at most 20 nA | 0.385 nA | typical | core extracted |
| VREF 100 us after PD falls, against VCORE and VCORE before | at most 0.1 % | 0.00052 % | slow | core extracted |
| VREF - VCORE 1 ms after PD falls | at most 0.05 % | 0.00152 % | slow | core extracted |
| Trimmed VREF read in mode 11, against 0.7000 V | at most 0.1 % | 0.0452 % | slow | core extracted |
| The same, 40 mismatch samples at typical | at most 0.1 % | 0.0527 % | typical (40 samples) | core extracted |
| The same, 40 samples at slow | at most 0.1 % | 0.0586 % | slow (40 samples) | core extracted |
| The same, 40 samples at fast | at most 0.1 % | 0.047 % | fast (40 samples) | core extracted |
| Box TC at the trimmed code | at most 60 ppm/C | 24.3 ppm/C | slow | core extracted |
| The same, 40 mismatch samples at typical | at most 60 ppm/C | 25.9 ppm/C | typical (40 samples) | core extracted |
| The same, 40 samples at slow | at most 60 ppm/C | 44.5 ppm/C | slow (40 samples) | core extracted |
| The same, 40 samples at fast | at most 60 ppm/C | 34.7 ppm/C | fast (40 samples) | core extracted |
| Smallest code step | at least 0.04 % | 0.0774 % | typical | core extracted |
| Largest code step | at most 0.12 % | 0.113 % | typical | core extracted |
| VREF at code -32, against code 0 | beyond -2.5 % | -3.12 % | typical | core extracted |
| VREF at code +31, against code 0 | beyond +2.4 % | 2.53 % | typical | core extracted |
| VREF - VCORE 1 ms after each VDDD event, VDDD first | at most 0.1 % | 0.00155 % | slow | core extracted |
| The same, VDD first, PD high while VDDD goes off | at most 0.1 % | 0.00152 % | slow | core extracted |
| Events after which the code at the ladder is wrong | none | 0 | every corner | core extracted |
| The same, second sequence | none | 0 | every corner | core extracted |
| Time with a code line or PDH high while VDDD is below 0.1 V | at most 20 us | 0 us | every corner | core extracted |
| The same, second sequence | at most 20 us | 12.1 us | slow | core extracted |
| VREF 1 ms after a code is loaded in normal mode | at most 0.1 % | 0.00155 % | slow | core extracted |
| The same, second sequence | at most 0.1 % | 0.00149 % | slow | core extracted |
| Whole IP: VREF - VCORE 1 ms after code -21 is loaded through the register | at most 0.1 % | 0.00155 % | slow | whole IP, register on standard cells |
| Whole IP: VREF 1 ms after RST_N returns the register to code 0 | at most 0.1 % | 0.00152 % | slow | whole IP, register on standard cells |
| Whole IP: code at the ladder wrong after reset, load or RST_N | none | 0 | every corner | whole IP, register on standard cells |
| Trim register with the model: failed checks | none | 0 | typical | RTL and model |
| Trim register in Icarus: outputs unknown after reset | none | 0 | | RTL |
| Stock flow: routing, DRC and antenna violations | none | 0 | | routed register |
| Stock flow: worst setup or hold slack at slow, 5 % derate | at least 0 ns | 0.386 ns | slow | routed register |
| The same at fast | at least 0 ns | 0.102 ns | fast | routed register |
| Verilog-A model against the transistors, VREF from -20 to 105 C | at most 2 mV | 0.314 mV | slow | model |
| Noise goal (stretch) | at most 5 uVrms | 3.75 uVrms | fast | core extracted |
| Normal-mode wake-up through the filter alone (stretch, reported) | none | 29.4 s, 6.96 h, 20.5 h | fast, typical, slow | model |
| VREF shift with a thin-oxide LDO pair (reported) | none | -7.3 %, -34.2 %, -58.1 % | fast, typical, slow | core extracted |

Every row is met: the spec check of that run passed 70 of 70 items, every planted fault was caught
and each of the three configurations ended in SIGNOFF PASS. The faults of `signoff/rebref.toml`
and the rows that caught them: `bypass_well_on_substrate` (leak_shift), `bypass_pmos_body_on_vdd`
(model), `pd_latch_not_armed` (pd_resume), `reset_leaves_valid` (reset), `trim_load_ignores_lock`
(logic), and one patch, a wake block whose pulse is not held off by a dip, under two names:
`wake_pulse_in_dip` (dip_hold, 2.54 % at slow) and `wake_pulse_at_power_up` (wake_pulse, 544 us at
slow). ctat's layout fault `ladder_tap_off` was caught by its ladder_ratio row. The specification's
rows are VREF at typical and at every corner, noise, PSRR, TC, spread, quiescent current, settling,
the TEST current, the three shifts, start-up, phase margin, the model, the model's wake-up and the
register's logic, reset and flow rows, and the others are our own. The datasheet is
`doc/datasheet.md`.

That CI run took 27.5 minutes of wall time on 8 cores and 178.1 CPU minutes, as `.ci/run` prints:
within the 30 minutes aimed for, but above the 80 CPU minutes, so a machine with two cores would
need about 90 minutes of the 120 that CI allows. The spec check took 20.0 minutes and the faults
6.1. Clean-clone runs of the same benches before the last changes took 24.6 minutes (33d4ea6),
27.1 (595df61) and 28.1 (4f65452), so the wall time varies by a few minutes from run to run here
and the margin to 30 minutes is small. A clean-clone run of 69738ae, which changed only documents,
plots and a comment since, gave the same figures in 26.1 minutes and 166.0 CPU minutes. By the times of their run folders the longest decks are the
1 MHz ripple, supplies_cycle and load transients, 2.2 to 3.5 minutes a corner.

The crossings of the specification's ranges (`make crossings`, outside CI) were run on fd868f8:
every row that their benches print was met at all six crossings (`doc/crossings.md`). Their supply
ramps (`doc/ramps.md`) met the 0.05 % of the ramp rows on 1 and 10 ms ramps at slow and fast, and
on the 10 ms ramp over 12 mismatch samples at each. On 100 ms ramps, slower than the rise sense's
threshold, the wake pulse ended while VDD still rose and VREF stayed 0.57 % (slow) and 2.9 % (fast)
below VCORE 1 ms after the ramp; the datasheet asks a system with such a ramp to hold TM_BYP until
its supply has settled. An earlier run, on a67d62b, found two faults that are now mended: 2 of the
12 samples at fast let the 10 ms ramp pass unseen, and the restart deck read VCORE while the wake
pulse pulled it down (`doc/failures.md`).

## Using it

Two commands cover the work:

    make run     # every bench once at typical, without mismatch, and the table of rows
    make test    # pytest, the drawn core, then `signoff run` on each configuration in signoff/

`make test` is what CI runs. The tools needed are ngspice, OpenVAF, GNU make, Python 3 with its
venv module, a Python with KLayout's `klayout` module (named by `$PYTHON_EXE`), Icarus Verilog,
Yosys, OpenROAD and KLayout, OpenROAD-flow-scripts (its flow folder named by `$FLOW_HOME`), and
`signoff`, the sign-off command installed on the design machine. `signoff` judges every row at
every corner. Only a run that ends in SIGNOFF PASS is signed off. While parts are pending it ends
in SIGNOFF OPEN.

| Other target | What it does |
|---|---|
| `make draw` | draws ctat and ptat with `$PYTHON_EXE`, which must have the klayout module |
| `make layout` | draws the core, extracts both cells with `signoff extract`, adds the pair wells' junctions to ptat, turns the npn13G2's self-heating off in ctat and holds its rhigh bodies through 1 Gohm |
| `make plots` | redraws the layout pictures in `doc/` from the GDS |
| `make netlist` | maps the trim register onto the kit's standard cells, `build/rtl/rebref_trim.spice` |
| `make flow-plot` | runs the stock flow on the trim register and redraws `doc/trim_layout.png` |
| `make crossings` | runs the benches at the six crossings of `crossings/rebref.toml` and writes `doc/crossings.md`, then supply ramps of 1, 10 and 100 ms and the 10 ms ramp on 12 mismatch samples at slow and fast, and writes `doc/ramps.md` |
| `make wakeup` | runs the wake-up at fast on transistors and with the model, and writes `doc/wakeup.md` |
| `make split` | runs the trim at slow on 40 samples with mismatch on one device group at a time (`split/rebref.toml`) and writes `doc/trim_split.md` |
| `make trim-draw` | runs the trim on a second draw of 40 samples (seed 2) at the three corners |
| `make datasheet-plots` | runs tc, noise, psrr, settle and model at the three corners and redraws the datasheet curves in `doc/` (needs matplotlib, which it installs in a virtual environment of its own) |

The Python packages go into a virtual environment, `build/venv`, because the system's Python may
be externally managed (PEP 668). It sees the system's packages as well, and every make target puts
it first on PATH, so the benches' post scripts and the model bench run in it too.

CI (`.ci/run`) installs make and python3-venv where they are missing, checks the tools, calls
`make test`, and prints the pending list and the run's wall and CPU time in minutes.

| Folder | Contents |
|---|---|
| `netlist/` | the seven analog blocks, the analog part `rebref_analog` and the top cell `rebref`, hand-written SPICE, and the trim register's generated netlist of standard cells |
| `rtl/` | the trim register, its Icarus reset test and the generator of its netlist |
| `flow/` | the stock flow's configuration and SDC for the trim register, `run.sh` and its figures |
| `bench/` | ngspice testbenches, the LDO input pair that loads VREF and its thin-oxide variant, `post.py`, which reads each run, and `loops.py`, which opens the extracted PTAT cells; `bench/model/` holds the decks of the model bench |
| `model/` | the Verilog-A model, its fit and its command bench |
| `wakeup/` | the configuration, post script and report of `make wakeup` |
| `measure/` | box-method TC, noise integration, settling time and phase margin |
| `layout/` | `core.py`, which draws the core, its centroid patterns, `wells.py` and its output for the pair wells' junctions, `ctat_pex.py`, which turns the npn13G2's self-heating off in ctat and holds its rhigh bodies through 1 Gohm, and `plot.py` for the pictures |
| `signoff/` | the sign-off configurations (the whole reference and the two drawn blocks), the locked limits and the pending list |
| `split/` | the configuration of the trim split, which includes the sign-off one and adds the split's bench |
| `crossings/` | the configuration of the crossings, which includes the sign-off one, and the generators of their records |
| `tests/` | pytest for the measurement, post, fit, plot, report, logic and flow code; `faults/` holds the planted circuit, layout and logic faults |
| `doc/` | the design (`design.md`), the datasheet and its curves (drawn by `doc/plots.py`), the design review, the failure notes, the crossings, ramp and wake-up records and the layout pictures |

