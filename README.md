# jamb-bridge

jamb-bridge is a 2.5 Gb/s NRZ transmitter lane in IHP SG13G2 1.2 V CMOS, for chip-to-chip links over a board
trace and a short cable. Its output stage is a current-source-switch H-bridge: each bridge transistor carries an ON
or an OFF current set by its gate level, and there is no tail source in series, so the stage fits under 1.2 V with
its common mode at 0.6 V. A replica sets the four gate levels and holds the bridge's centre tap at half the supply.
The bridge drives 4 mA into a 100 ohm rppd back termination, and a one-tap post-cursor FFE is built from five binary
bridge segments. A half-rate static CMOS serialiser and a duty-cycle corrector feed it from a 1.25 GHz clock, and
SystemVerilog logic generates the data, calibrates the corrector and brings the lane up. A C++ link model around the
Verilated logic trains the corrector and the de-emphasis code, and the transistor lane then runs at the codes it
found.

## Block diagram

```
 word[15:0], word_clk          tx_logic (clk312, reg_clk)                           c312p to the logic
     |                        prbs7, gearbox, regs, sequencer, dcc_loop                 ^
     v                                  | lane_byte                                     |
   8:4 (clk312) --> 4:2 (clk625) --> main 2:1 ----------------> main --+--> seg_select x5 --> predriver x5 --> bridge --> pads --> line
                                       | odd latch                     |         ^ ffe_sel                     ^ levels   | ct
                                       +--> retimer --> post 2:1 ----> post --+                              replica <--+
 clock 1.25 GHz, 45% --> clk_in --> dcc (dcc_code) --> ckp, ckn --> 2:1 stages           en, bias_ok <--> tx_logic
                                                          +--> clk_div --> clk625, clk312
                                                          +--> duty_detector (det_swap, det_strobe) --> det_out --> tx_logic
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 by CI's run of `.ci/run`
on a clean clone of commit 3f3b87a, unless its row or paragraph names another run. The lane bench makes the block
simulations that the link model needs at its corner, trains the Verilated logic on the model, makes the 1e-12
estimate over the 18 dB line, and then runs the whole transistor lane at the de-emphasis and corrector codes that
the logic found there, with the logic's PRBS7 bytes. The model's rows are the lane bench's figures.

| Figure (bench) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at the far end (lane) | 0 of 130 | 0 of 130 | 0 of 130 | 0, at least 127 bits |
| Far-end eye height at eye centre (lane) | 69.9 mV | 50.4 mV | 84.2 mV | at least 40 mV at ss |
| Far-end eye width at zero volts (lane) | 0.864 UI | 0.877 UI | 0.853 UI | at least 0.45 UI at ss |
| Energy per bit, clock input to pad (lane) | 5.65 pJ/bit | 4.67 pJ/bit | 6.79 pJ/bit | at most 10 pJ/bit at tt |
| Model against transistors, far-end eye height (lane) | 2.4% | 2.4% | 1.1% | at most 20% |
| Codes found on the model, FFE and corrector (lane) | 10, 162 | 10, 166 | 10, 162 |  |
| Training failures, model (lane) | 0 | 0 | 0 | 0 |
| Eye height at 1e-12 over the 18 dB line, model estimate (lane) | 31.5 mV | 21.5 mV | 40.1 mV | at least 20 mV, stretch |
| De-emphasis reached in steps of at most 2 dB (nearend) | 10.46 dB | 10.22 dB | 10.54 dB | at least 9 dB at ss |
| Largest de-emphasis step (nearend) | 1.75 dB | 1.75 dB | 1.75 dB | at most 2 dB at ss |
| De-emphasis at code 0 (nearend) | 0.19 dB | 0.41 dB | 0.13 dB | at most 0.5 dB at ss |
| Common mode at the near-end pad, farthest from 0.6 V (nearend) | 0.610 V | 0.563 V | 0.641 V | 0.54 to 0.66 V |
| Common mode, 10 mismatch samples at tt (nearend) | 0.585 to 0.613 V |  |  | 0.54 to 0.66 V |
| Even-odd after correction at the near-end pad, 42, 45 and 58% input (duty) | 0.61, 1.06, 0.67 ps | 0.58, 0.50, 0.48 ps | 0.59, 3.02, 1.79 ps | at most 10 ps |
| Even-odd at the near-end pad, 10 mismatch samples at tt and 45% (duty) | 0.32 to 4.30 ps in 8 samples, no figure in 2 |  |  | at most 10 ps (signoff/pending) |

The far-end eye at ss_1v14_125c is 14 mV lower than with the previous bridge last stage (64.2 mV in the CI run of
commit 8f073f3), because the wider OFF pulls and cancellers that the slow cold corner needs slow the pmos gates, and
the estimate at 1e-12 there is 21.5 mV against its stretch of 20 mV (Design notes, Output stage).

The bridge's own figures come from the nearend bench in the same run (finding 19 of the design review). The ON
current follows the supply and the rppd spread, because the replica holds its unit's load voltage across an rppd
resistor. The bridge's last stage, the predriver and the replica's level drivers are the ones redesigned for the
crossed corners (Design notes, Output stage and Replica).

| Bridge figure (nearend) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Bridge current, 31 units | 4.03 mA | 3.45 mA | 4.68 mA |
| ON and OFF current of a unit | 129.9 and 0.99 uA | 111.1 and 0.84 uA | 150.9 and 1.18 uA |
| Smallest vds less vdsat of an ON device | 203 mV | 156 mV | 241 mV |
| Ripple of the four levels under PRBS, peak to peak | 16.2 mV | 24.1 mV | 13.4 mV |
| bias_ok after en rises (time-out 6.55 us) | 0.99 us | 1.49 us | 0.89 us |

The lane deck feeds each block group from its own supply source, so the energy from the clock input to the pad is
split by block (finding 27). The duty detector sits in the lane on the clock path with its strobe and swap idle,
as after calibration. The predriver's levelling dummies were not taken back, and the redesigned last stage's wider
gates nearly triple the selects' and predrivers' share, from 0.55 pJ/bit at tt with the previous driver in the CI
run of commit 8f073f3 (Design notes, Output stage).

| Energy by block, pJ/bit (lane) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Clock input (clk_in) | 0.02 | 0.02 | 0.02 |
| Corrector (dcc) | 1.75 | 1.51 | 2.07 |
| Divider and serialiser | 0.37 | 0.33 | 0.42 |
| Segment selects and predrivers | 1.50 | 1.31 | 1.73 |
| Bridge, its last stage, back termination and pads | 1.61 | 1.17 | 2.08 |
| Replica | 0.38 | 0.33 | 0.44 |
| Duty detector, idle | 0.02 | 0.02 | 0.02 |
| Total | 5.65 | 4.67 | 6.79 |

The lane bench also times the near-end pad from its own PRBS crossings, in the one circuit from the clock input to
the far end (finding 26), and reads the even-odd beside the high less low unit interval (finding 29). At its 15 ps
largest step the even-odd reads 1.75, 4.32 and 6.30 ps at tt, ss and ff, against the duty bench's 1.06, 0.50 and
3.02 ps at 45% input. With the redesigned driver `make lane-fine` on commit f6c6487 (schematic, 40 minutes) gave
2.95 ps at tt at a 5 ps step against 0.65 ps from the duty bench's replay of main and post into the driver, more
than the 1 ps that the design review allows, so the duty bench's pad run is now one circuit as well: the clock
path, both 2:1 stages, the whole driver at select code 0, the line and the far end, at the search's applied code.
At the codes of that run it read within 0.9 ps of the replay at the three corners (Design notes, Pad run as one
circuit), so the replay was not what set the lane's figure apart, and no run has traced what did. The high less
low unit interval at the pad reads 20.1, 25.7 and 15.3 ps from the lane's PRBS crossings at its 15 ps step, 7.0,
5.6 and 8.7 ps in the duty bench's one circuit at 45% input, and -2.7, -2.9 and 0.7 ps in the nearend bench's 1010
run from buffered data (signoff/pending: pad_pwd). The segment select was re-sized for the last figure, which read
up to 11.3 ps at ff_1v14_125c before (Design notes, Select's post path stretching the high unit interval).

The driver's rows at the two crossed corners that the design finds hardest are rows of signoff/crossed.toml, which
CI runs beside the lane's configuration (doc/crossed_corners.rst). It passed in the same run.

| Figure (nearend, signoff/crossed.toml) | ss_1v14_m40c | ff_1v14_125c | Limit |
|---|---|---|---|
| De-emphasis reached in steps of at most 2 dB | 10.40 dB | 10.26 dB | at least 9 dB |
| Largest de-emphasis step | 1.75 dB | 1.76 dB | at most 2 dB |
| De-emphasis at code 0 | 0.36 dB | 0.44 dB | at most 0.5 dB |
| Common mode at the near-end pad, farthest from 0.6 V | 0.574 V | 0.552 V | 0.54 to 0.66 V |
| bias_ok after en rises | 1.38 us | 1.45 us | within the time-out of 6.55 us |
| Pulse-width distortion at the pad, high less low UI | 4.4 ps | 7.3 ps | under 10 ps, plan |

The other crossings of the driver, run by `make crossed` on the same commit, meet the same rows
(doc/crossed_corners.rst). The corrector's rows at the crossed corners are not in the configuration, because the
lane's corrector fails at both (signoff/pending: crossed_corrector_cold, crossed_corrector_fast_hot). A fourth
switched-capacitor corrector passed them in the CI run of commit 265a692 but did not settle at a locked corner, so it
is not in the lane (below).

The serialiser keeps 0 main and 0 post errors in 133 or more bits at 42, 50 and 58% clock duty at every corner,
with its smallest slack 153.8 to 165.1 ps at tt, 84.4 to 148.4 ps at ss and 123.2 to 123.7 ps at ff
(doc/serialiser_timing.rst). The logic bench (RTL simulation in Verilator and Icarus) runs 20 cases with 0
failures and 0 unknown outputs after reset. The channel's loss at 1.25 GHz is 14.15 dB (18.15 dB for the 18 dB
line), and its pulse is within 0.59% of the inverse FFT of S21.

The same run plants three faults, each in a copy of the project, and each is caught by its row: a carry slip in
the logic's midpoint (logic_bench), a segment select with the post-cursor's polarity reversed (deemphasis_range),
and the replica's window comparator with its inputs swapped, so that bias_ok never rises and the model's training
in the lane bench ends in the bias time-out (model_training), after which the lane bench stops.

The specification asks for the PRBS and far-end eye figures with the extracted bridge. The bridge is not drawn yet,
so these rows are met on the schematic only. The duty bench measures the even-odd at the near-end pad as the mean of
a 1010 and a 0101 stream, in one circuit from the clock input to the far end at the code that the loop applied. Its
circuits run at a 10 ps largest time step, which puts up to about 1.4 ps of numerical error into its even-odd: at
tt and 45% the one circuit read 3.96, 1.22 and -0.18 ps at 20, 10 and 5 ps (`signoff sim` of the duty bench,
schematic, Design notes, Step error in the pad circuit). In two of the ten tt mismatch samples the one circuit gives
no figure, one whose operating point fails and one in which bias_ok stays low from its operating point, so the
mismatch row is open (signoff/pending: lane:spec:even_odd_mismatch). The corrector bench (`make corrector`, doc/corrector.rst) gives a span of 40 to
60% at every locked corner and a largest step of 2.12 ps at tt, 2.32 ps at ss and 1.81 ps at ff, monotonic, and ckn
within 0.85 ps of the complement of ckp.

signoff/pending lists every unmet row and unbuilt part. doc/crossed_corners.rst records the blocks' runs at crossed
corners. Two still fail with the blocks in the lane, both in the corrector: it sticks at 58% input and code 255 at
ss_1v14_m40c, and it squares only 43 to 58% at ff_1v14_125c. Four switched-capacitor correctors with a reset to
code 128 were designed beside the lane and stay in the repository's history. The fourth, its edge chain ordered so
that no inner phase is narrower than ckp's, squares 42 to 58%, keeps ckp running in every end case and recovers
from a power-up at code 255 at all nine corners, but at the locked corner ff_1v26_m40c its duty never settled after
some code sequences (Design notes, from What stops the clock in the chain).

The CI run on a clean clone of commit 3f3b87a took 49.8 minutes on this machine's 8 cores and 343.8 CPU minutes,
as `.ci/run` printed at its end, against the 30 minutes aimed at and the 240 CPU minutes that a 2-core CI machine
allows in its 120 minutes (signoff/pending: ci_cpu). The crossed configuration took 163 s, the lane's bench
runs 2543 s, its three planted faults 222 s after them, and the build and `make test` the rest. Against the
run of commit f6c6487 (415.4 CPU minutes) the nearend bench's sweep and the link model's corrector session run at
larger steps, and the duty bench's pad run as one circuit costs more than the replay did (doc/design_notes.rst,
Sign-off time). The duty bench's 19 runs still hold the largest share, and the corrector's slow settling, 8 to 13
periods a code near 50% against the four that the plan asks, is most of their cost (signoff/pending:
corrector_settling). The minutes of each run in this CI run are below, as the elapsed time of each
single-threaded run, which bounds its CPU time.

| Bench | Runs in CI | Minutes a run |
|---|---|---|
| lane (the model's block simulations, training and 1e-12 estimate, then the transistor lane) | 3 corners | 21.4 to 25.4 |
| lane, with the replica fault (stops after the model's training) | 3 corners | 1.8 to 1.9 |
| duty | 3 corners at 3 input duties, 10 mismatch samples | 8.4 to 14.0 (199 in all) |
| nearend | 3 corners, 10 mismatch samples, 2 crossed corners, and the segment-select fault | 2.6 to 3.5 |
| serialiser | 3 corners at 3 clock duties | 2.3 to 2.7 |
| logic | once, and the logic fault | under 0.1 |
| channel | 3 corners | 0.1 |

## Commands

Run the lane at the typical corner (the model's block simulations, training and estimate, then the transistor
lane) and print its figures, about 30 CPU minutes:

    make lane

Run the tests (the command that CI calls after the sign-off runs):

    make test

`make signoff` runs the whole lane configuration. `make lane-fine` runs the lane at tt with the transistor lane's
largest time step at 5 ps instead of 15 ps, about 40 CPU minutes, for the even-odd at the pad. `make serialiser`
runs the serialiser bench at the three corners and at 42, 50 and 58% clock duty. `make corrector` and `make
detector` run the corrector and detector benches of benches/design.toml at the three corners, outside CI (about 25
to 27 and 3 to 6 CPU minutes a corner). `make replica` runs the replica's load-step bench on its four levels
at ff_1v26_125c, ss_1v14_m40c and tt_1v20_25c, outside CI. `make crossed` runs each block's shortest bench at the
crossed corners of benches/crossed.toml that CI leaves out. `.ci/run` builds everything, runs `signoff run` on
each configuration in signoff/ and then `make test`, and prints its own CPU minutes at its end.

## Sign-off

The project needs `signoff`, the workplace's sign-off command, on the PATH, with ngspice 45 (and its shared
library, for the duty bench and the corrector's table in the lane bench), Verilator, Icarus Verilog, Yosys and the
ihp-sg13g2 kit under `$PDK_ROOT`. Its configurations are signoff/lane.toml, which includes the locked limits in
signoff/lane.limits.toml and adds the serialiser's own rows, and signoff/crossed.toml, which holds the driver's rows
at two crossed corners at the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, which CI prints. signoff/bridge.limits.toml holds the locked limits of
the drawn bridge, which no configuration includes until the bridge is drawn.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a leaf block, and the levels above (clocking, serialiser, driver, lane) |
| rtl/ | The logic in SystemVerilog, its register table (rtl/README.rst) and its build rules |
| model/ | The C++ link model, eye and bit-error measurement, and the duty plant model |
| channel/ | The line generator and the generated 14 dB and 18 dB line subcircuits |
| benches/ | The channel, serialiser, corrector, detector, nearend, duty, lane and logic benches, and the link model's block simulations |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| tests/ | Test programs, the logic bench, tests/cases/ (inputs written here), tests/faults/ (planted faults) |
| doc/ | Serialiser timing, corrector, crossed corners, design review, design notes and plots |
