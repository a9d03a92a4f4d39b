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
on a clean clone of commit 8f073f3, unless its row or paragraph names another run. The lane bench makes the block
simulations that the link model needs at its corner, trains the Verilated logic on the model, makes the 1e-12
estimate over the 18 dB line, and then runs the whole transistor lane at the de-emphasis and corrector codes that
the logic found there, with the logic's PRBS7 bytes. The model's rows are the lane bench's figures.

| Figure (bench) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at the far end (lane) | 0 of 130 | 0 of 130 | 0 of 130 | 0, at least 127 bits |
| Far-end eye height at eye centre (lane) | 75.4 mV | 64.2 mV | 85.2 mV | at least 40 mV at ss |
| Far-end eye width at zero volts (lane) | 0.821 UI | 0.791 UI | 0.858 UI | at least 0.45 UI at ss |
| Energy per bit, clock input to pad (lane) | 4.78 pJ/bit | 4.05 pJ/bit | 5.66 pJ/bit | at most 10 pJ/bit at tt |
| Model against transistors, far-end eye height (lane) | 2.8% | 2.4% | 1.9% | at most 20% |
| Codes found on the model, FFE and corrector (lane) | 10, 160 | 10, 166 | 10, 162 |  |
| Training failures, model (lane) | 0 | 0 | 0 | 0 |
| Eye height at 1e-12 over the 18 dB line, model estimate (lane) | 35.7 mV | 30.0 mV | 41.5 mV | at least 20 mV, stretch |
| De-emphasis reached in steps of at most 2 dB (nearend) | 10.48 dB | 10.55 dB | 10.57 dB | at least 9 dB at ss |
| Largest de-emphasis step (nearend) | 1.66 dB | 1.58 dB | 1.74 dB | at most 2 dB at ss |
| De-emphasis at code 0 (nearend) | 0.06 dB | 0.06 dB | 0.06 dB | at most 0.5 dB at ss |
| Common mode at the near-end pad, farthest from 0.6 V (nearend) | 0.614 V | 0.577 V | 0.638 V | 0.54 to 0.66 V |
| Common mode, 10 mismatch samples at tt (nearend) | 0.592 to 0.625 V |  |  | 0.54 to 0.66 V |
| Even-odd after correction at the near-end pad, 42, 45 and 58% input (duty) | 0.15, 0.86, 0.24 ps | 0.89, 0.89, 0.74 ps | 0.16, 1.81, 1.12 ps | at most 10 ps |
| Even-odd at the near-end pad, 10 mismatch samples at tt and 45% (duty) | 0.19 to 3.09 ps |  |  | at most 10 ps |

The bridge's own figures come from the nearend bench in the same run (finding 19 of the design review). The ON
current follows the supply and the rppd spread, because the replica holds its unit's load voltage across an rppd
resistor.

| Bridge figure (nearend) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Bridge current, 31 units | 4.03 mA | 3.46 mA | 4.69 mA |
| ON and OFF current of a unit | 130.1 and 0.99 uA | 111.5 and 0.83 uA | 151.2 and 1.18 uA |
| Smallest vds less vdsat of an ON device | 203 mV | 155 mV | 240 mV |
| Ripple of the four levels under PRBS, peak to peak | 11.7 mV | 15.5 mV | 14.3 mV |
| bias_ok after en rises (time-out 6.55 us) | 1.29 us | 1.45 us | 1.10 us |

The lane deck feeds each block group from its own supply source, so the energy from the clock input to the pad is
split by block (finding 27). The duty detector sits in the lane on the clock path with its strobe and swap idle,
as after calibration. The predriver's levelling dummies were not taken back (Design notes, Output stage).

| Energy by block, pJ/bit (lane) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Clock input (clk_in) | 0.02 | 0.02 | 0.02 |
| Corrector (dcc) | 1.75 | 1.51 | 2.07 |
| Divider and serialiser | 0.37 | 0.33 | 0.42 |
| Segment selects and predrivers | 0.55 | 0.48 | 0.63 |
| Bridge, its last stage, back termination and pads | 1.74 | 1.42 | 2.11 |
| Replica | 0.32 | 0.27 | 0.38 |
| Duty detector, idle | 0.02 | 0.02 | 0.02 |
| Total | 4.78 | 4.05 | 5.66 |

The lane bench also times the near-end pad from its own PRBS crossings, in the one circuit from the clock input to
the far end (finding 26), and reads the even-odd beside the high less low unit interval (finding 29). At its 15 ps
largest step the even-odd reads 3.44, 1.81 and 6.56 ps at tt, ss and ff, against the duty bench's 0.86, 0.89 and
1.81 ps at 45% input. The lane deck of the tt run, run again in ngspice with a 5 ps largest step (schematic, the
deck of `signoff sim signoff/lane.toml lane --corner tt_1v20_25c` with its step changed, which `make lane-fine`
repeats with its own training), gave 0.89 ps, so at tt the difference is the lane's step and not the duty bench's
replay. The finer step was not run at ss or ff. The high less low unit interval at the pad reads -1.9, -24.3 and
14.3 ps at the 15 ps step (signoff/pending: pad_pwd).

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
a 1010 and a 0101 stream: after the loop has applied its code, main and post from the clock path's circuit are
replayed into the driver, the 14 dB line and the far end. The duty bench's clock path runs at a 10 ps largest time
step, which puts up to about 0.9 ps of numerical error into its even-odd: with the clock path at 5 ps, the even-odd
at tt and 45%, ss and 42% and ff and 58% read 0.08, 1.75 and 0.51 ps (`signoff sim` of the duty bench at each,
schematic, doc/design_notes.rst). The corrector bench (`make corrector`, doc/corrector.rst) gives a span of 40 to
60% at every locked corner and a largest step of 2.12 ps at tt, 2.32 ps at ss and 1.81 ps at ff, monotonic, and ckn
within 0.85 ps of the complement of ckp.

signoff/pending lists every unmet row and unbuilt part. doc/crossed_corners.rst records the blocks' runs at crossed
corners, where four still fail with the blocks in the lane: the driver at ss_1v14_m40c misses the de-emphasis rows
and the common mode, bias_ok never rises at ff_1v14_125c, the corrector sticks at 58% input and code 255 at
ss_1v14_m40c, and it squares only 43 to 58% at ff_1v14_125c. A redesigned replica, bridge last stage and predriver
meet the nearend rows at ss_1v14_m40c and ff_1v14_125c, but the driver's operating point fails with them in the
model's path deck and the duty bench's pad replay, so they stay beside the lane in the repository's history, and so
does a switched-capacitor corrector with a reset to code 128 that misses its step at the slow corners (Design
notes).

The CI run on a clean clone of commit 8f073f3 took 48.8 minutes on this machine's 8 cores and 345.9 CPU minutes,
as `.ci/run` printed at its end, against the 30 minutes aimed at and the 240 CPU minutes that a 2-core CI machine
allows in its 120 minutes (signoff/pending: ci_cpu). The sign-off's bench runs took 44 minutes (2614 s), its three
planted faults 4 minutes (246 s) after them, and the build and `make test` the rest. The separate model bench is
gone: the lane bench makes the model's block simulations once, and the replica fault stops the lane bench after the
model's training, 2.7 minutes a corner. The duty bench's 19 runs hold more than half the CPU minutes, and the
corrector's slow settling, 8 to 13 periods a code near 50% against the four that the plan asks, is most of their
cost (doc/design_notes.rst, Sign-off time; signoff/pending: corrector_settling). The minutes of each run in this CI
run are below, as the elapsed time of each single-threaded run, which bounds its CPU time.

| Bench | Runs in CI | Minutes a run |
|---|---|---|
| lane (the model's block simulations, training and 1e-12 estimate, then the transistor lane) | 3 corners, and 3 more for the replica fault | 27.5 to 29.4 |
| duty | 3 corners at 3 input duties, 10 mismatch samples | 8.2 to 12.9 (189 in all) |
| nearend | 3 corners, 10 mismatch samples, and the segment-select fault | 2.7 to 3.7 |
| serialiser | 3 corners at 3 clock duties | 2.5 to 3.0 |
| logic | once, and the logic fault | under 0.1 |
| channel | 3 corners | 0.1 |

## Commands

Run the lane at the typical corner (the model's block simulations, training and estimate, then the transistor
lane) and print its figures, about 27 CPU minutes:

    make lane

Run the tests (the command that CI calls after the sign-off runs):

    make test

`make signoff` runs the whole lane configuration. `make lane-fine` runs the lane at tt with the transistor lane's
largest time step at 5 ps instead of 15 ps, about 40 CPU minutes, for the even-odd at the pad. `make serialiser`
runs the serialiser bench at the three corners and at 42, 50 and 58% clock duty. `make corrector` and `make
detector` run the corrector and detector benches of benches/design.toml at the three corners, outside CI (about 25
to 27 and 3 to 6 CPU minutes a corner). `make crossed` runs each block's shortest bench at the crossed corners of
benches/crossed.toml, outside CI. `.ci/run` builds everything, runs `signoff run` on
each configuration in signoff/ and then `make test`, and prints its own CPU minutes at its end.

## Sign-off

The project needs `signoff`, the workplace's sign-off command, on the PATH, with ngspice 45 (and its shared
library, for the duty bench and the corrector's table in the lane bench), Verilator, Icarus Verilog, Yosys and the
ihp-sg13g2 kit under `$PDK_ROOT`. Its configuration is signoff/lane.toml, which includes the locked limits in
signoff/lane.limits.toml and adds the serialiser's own rows. Only a run whose last line is SIGNOFF PASS is signed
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
