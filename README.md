# rebref

rebref is a 0.70 V sub-bandgap voltage reference for IHP SG13G2 with no amplifier in it. It feeds
the error amplifier of the LDO that powers a clock PLL, so its main figure is integrated output
noise. One diode-connected npn13G2 gives V_BE, an rhigh ladder scales it by k/N = 24/35, and three
stacked subthreshold differential cells add a PTAT term of about 82 mV each:

    VREF = (k/N) * V_BE + 3 * n * V_T * ln(K)

A cut-off PMOS and 40 pF of cap_cmim low-pass the result. A wake block closes a bypass across that
slow filter after every power-up, slow supply ramp, supply dip and power-down, so VREF follows
VCORE without help from the system. A one-time trim of k/N, loaded at boot from a register in the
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

All figures below come from one run of `signoff run signoff/rebref.toml` in CI, from a clean clone
of commit fd38c58, with the core extracted from its layout (ctat and ptat, capacitance, the pair
wells' junctions added, the rhigh bodies held through 1 Gohm), bias, filter, testmode, wake and
trimshift as schematic, and the trim register as its netlist of standard cells. The corners are
the specification's three: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, passives wcs) and
fast (ff, 1.98 V, 105 C, passives bcs). `signoff` labels
these rows "schematic" in its table because five blocks are still schematic. The worst corner is
given. Rows with mismatch run 40 seeded samples at typical, except where the slow corner is named.
The model rows are the Verilog-A model's, fitted in the same run from the same netlists. Every
bench runs at code 0 unless it sets a code.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| VREF at typical | 0.665 to 0.735 V | 0.7024 V | typical |
| VREF at every corner | 0.63 to 0.77 V | 0.7001 to 0.7064 V | fast, slow |
| Integrated noise, 0.1 Hz to 100 kHz | at most 40 uVrms | 3.75 uVrms | fast |
| Worst 56.0, DC to 10 MHz | at least 32 dB | 56.0 dB | slow |
| Box-method TC, -20 to 105 C | at most 100 ppm/C | 32.1 ppm/C (14.2 at typical) | slow |
| VREF sigma/mean, 40 mismatch samples | at most 0.008 | 0.0039 | typical |
| Quiescent current, after the wake pulse | at most 10 uA | 6.54 uA | typical |
| Settling in bypass after a 10 us ramp | at most 50 us | 25.7 us | slow |
| TEST current against the bias current | at most 3 % | 0.105 % | fast |
| The same, 40 mismatch samples | at most 3 % | 1.67 % | typical |
| VREF shift from TM_BYP, TM_0.105, leakage | at most 0.1 % | 0.000020 % | fast |
| Start-up, VCORE 190 us after the ramp | 0.63 to 0.77 V | met | every corner |
| Start-up from a stopped bias loop, steady supply | 0.63 to 0.77 V | met | every corner |
| Phase margin of each PTAT cell, normal mode and mode 11 | at least 45 deg | 82.0 deg | fast |
| VREF read on TEST in mode 11 | at most 0.1 % | 0.0097 % | slow |
| The same, 40 mismatch samples | at most 0.1 % | 0.0079 % | typical |
| TEST settling in mode 11, 50 pF and 1 Gohm | at most 50 us | 29.4 us | slow |
| VREF 50 us after the last mode change, 10-11-01-00 | at most 0.1 % | 0.0083 % | slow |
| The same, 10-11-00 | at most 0.1 % | 0.0080 % | slow |
| The same, every other change in one sequence | at most 0.1 % | 0.0016 % | slow |
| VCORE 300 us after 20 us dips to 0.6 and 0 V, and to 1.4, 1.2 and 1.0 V | 0.63 to 0.77 V | met | every corner |
| VREF 300 us after those dips, against before | at most 0.1 % | 0.0016 % | slow |
| Lowest VREF in the dips to 1.4, 1.2 and 1.0 V, against before | at most 0.1 % | 0.035 % | slow |
| VREF - VCORE 1 ms after a 10 us supply ramp | at most 0.05 % | 0.0015 % | slow |
| The same, 40 mismatch samples | at most 0.05 % | 0.0015 % | typical |
| Width of the wake pulse BYPW | 100 to 400 us | 147 to 267 us | fast, slow |
| The same, 40 mismatch samples | 100 to 400 us | 191 to 212 us | typical |
| Trimmed VREF read in mode 11, against 0.7000 V | at most 0.1 % | 0.031 % | slow |
| The same, 40 mismatch samples | at most 0.1 % | 0.046 % | typical |
| Box TC at the trimmed code | at most 100 ppm/C | 52.5 ppm/C | slow |
| The same, 40 mismatch samples | at most 100 ppm/C | 50.1 ppm/C | typical |
| The same, 40 mismatch samples at the slow corner | at most 100 ppm/C | 87.3 ppm/C | slow |
| Smallest and largest code step | 0.04 to 0.12 % | 0.0843 to 0.0843 % | typical |
| VREF at codes -32 and +31, against code 0 | beyond -2.5 and +2.4 % | -2.69 and +2.60 % | typical |
| VREF - VCORE 1 ms after each VDDD event (both sequences) | at most 0.1 % | 0.0016 % | slow |
| Events after which the code at the ladder is wrong | none | 0 | every corner |
| Time with a code line high while VDDD is below 0.1 V | at most 20 us | 11.6 us | slow |
| VREF 1 ms after a code is loaded in normal mode, against its new value | at most 0.1 % | 0.0015 % | slow |
| Whole IP: VREF - VCORE 1 ms after code -21 is loaded through the register, from power-up with RST_N low | at most 0.1 % | 0.0015 % | slow |
| Whole IP: VREF 1 ms after RST_N returns the register to code 0, against VCORE and against VREF before the load | at most 0.1 % | 0.0015 % | slow |
| Whole IP: code at the ladder wrong after reset, after the load (a second strobe ignored) or after RST_N again | none | 0 | every corner |
| Trim register with the model: failed checks, of 640 | none | 0 | typical |
| Trim register in Icarus: outputs unknown after reset | none | 0 | |
| Stock flow: routing, DRC and antenna violations | none | 0 | |
| Stock flow: worst setup or hold slack, 5 % derate | at least 0 ns | 0.386 ns, 0.102 ns | slow, fast |
| Verilog-A model against the transistors, VREF from -20 to 105 C, codes 0, -32 and +31 | at most 2 mV | 0.20 mV | slow |
| Noise goal (stretch) | at most 5 uVrms | 3.75 uVrms | fast |
| Normal-mode wake-up from zero through the filter alone, model (stretch, reported) | none | 29.4 s, 7.0 h, 20.3 h | fast, typical, slow |
| VREF shift with a thin-oxide LDO pair (reported) | none | -7.3 %, -34.2 %, -58.0 % | fast, typical, slow |

The rows from the read-out on are our own, as are the start-up from a stopped loop and the tap
under mismatch, except the register's last four rows, which are the specification's. Every row is
met, and `signoff` ends with SIGNOFF PASS. On the 40 slow-corner samples the trim bench found the codes -23
to -3 from untrimmed readings of +0.29 to +1.92 %, and at typical -15 to +4 from -0.37 to +1.26 %.
The planted circuit faults `bypass_well_on_substrate` (row leak_shift), `bypass_pmos_body_on_vdd`
(row model) and `wake_pulse_in_dip` (row dip_hold, BYPW taken from the timer alone) and the logic
faults `reset_leaves_valid` (row reset) and `trim_load_ignores_lock` (row logic) are all caught.
The pending list, which CI prints, is empty. The datasheet is `doc/datasheet.md`.

Settling in bypass after a power-up rose from 8.6 us to 25.7 us at slow with the trim tree: the
ladder's tap, about 3.7 Mohm, now also charges the tree's junctions and wiring before VDIV settles.
It stays within the 50 us of the specification and of the production test's first wait.

The benches were run once at six crossings of the specification's ranges (`make crossings`,
outside CI) on the netlists of ad0b669, before the trim, with the core extracted, and every row
held at every crossing, the wake block's included (T_W from 122 us at fast with 1.62 V to 318 us
at slow with 1.98 V). The generated record is `doc/crossings.md`. It has not been run again with
the trim.

CI on the clean clone of fd38c58 took 17.8 minutes of wall time on 8 cores and 97.5 CPU minutes, as
`.ci/run` prints at its end. That is more than the 80 CPU minutes aimed for (design review S15). The
fine string, its tree and trimshift add about 240 transistors to every deck, and most decks run on
ngspice's KLU solver for that reason (doc/failures.md, "Simulation time with the trim"). The
register's benches added about 12 CPU minutes, most of it the load bench's three 2.5 ms transients
and the flow. Clean-clone runs of d9db76e and 817091a, before the load bench's reset was added, took
17.6 and 21.4 minutes and 99.0 and 118.2 CPU minutes with the same figures, so the time spreads by
about a fifth from run to run here. On a machine with 2 cores CI would take about 50 to 60 minutes.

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
| `make crossings` | runs the benches at the six crossings of `crossings/rebref.toml` and writes `doc/crossings.md`, then the 1 ms and 10 ms supply ramps at slow and fast, and writes `doc/ramps.md` |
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
| `crossings/` | the configuration of the crossings, which includes the sign-off one and adds the ramp bench, and the generators of their records |
| `tests/` | pytest for the measurement, post, fit, plot, report, logic and flow code; `faults/` holds the planted circuit, layout and logic faults |
| `doc/` | the design (`design.md`), the datasheet and its curves (drawn by `doc/plots.py`), the design review, the failure notes, the crossings, ramp and wake-up records and the layout pictures |

