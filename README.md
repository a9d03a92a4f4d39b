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
on a clean clone of commit ea15bd6, unless its row or paragraph names another run. The lane bench makes the block
simulations that the link model needs at its corner, trains the Verilated logic on the model, makes the 1e-12
estimate over the 18 dB line, and then runs the whole transistor lane at the de-emphasis and corrector codes that
the logic found there, with the logic's PRBS7 bytes. The model's rows are the lane bench's figures.

| Figure (bench) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at the far end (lane) | 0 of 130 | 0 of 130 | 0 of 130 | 0, at least 127 bits |
| Far-end eye height at eye centre (lane) | 70.5 mV | 50.4 mV | 84.5 mV | at least 40 mV at ss |
| Far-end eye width at zero volts (lane) | 0.869 UI | 0.882 UI | 0.860 UI | at least 0.45 UI at ss |
| Energy per bit, clock input to pad (lane) | 6.57 pJ/bit | 5.54 pJ/bit | 7.74 pJ/bit | at most 10 pJ/bit at tt |
| Model against transistors, far-end eye height (lane) | 3.3% | 2.8% | 1.6% | at most 20% |
| Codes found on the model, FFE and corrector (lane) | 10, 181 | 10, 167 | 10, 200 |  |
| Training failures, model (lane) | 0 | 0 | 0 | 0 |
| Eye height at 1e-12 over the 18 dB line, model estimate (lane) | 31.5 mV | 21.2 mV | 40.0 mV | at least 20 mV, stretch |
| De-emphasis reached in steps of at most 2 dB (nearend) | 10.46 dB | 10.22 dB | 10.54 dB | at least 9 dB at ss |
| Largest de-emphasis step (nearend) | 1.75 dB | 1.75 dB | 1.75 dB | at most 2 dB at ss |
| De-emphasis at code 0 (nearend) | 0.19 dB | 0.41 dB | 0.13 dB | at most 0.5 dB at ss |
| Common mode at the near-end pad, farthest from 0.6 V (nearend) | 0.610 V | 0.563 V | 0.641 V | 0.54 to 0.66 V |
| Common mode, 10 mismatch samples at tt (nearend) | 0.585 to 0.613 V |  |  | 0.54 to 0.66 V |
| Even-odd after correction at the near-end pad, 42, 45 and 58% input (duty) | 0.18, 0.19, 0.05 ps | 0.52, 0.78, 0.21 ps | 0.60, 0.49, 0.45 ps | at most 10 ps |
| Even-odd at the near-end pad, 10 mismatch samples at tt and 45% (duty) | 0.23 to 1.49 ps |  |  | at most 10 ps |
| Code 204 reached from 200 and from 208, difference of mean ckp less ckn (corrector_path) |  |  | 0.002 mV | at most 0.5 mV, plan |
| c312p periods lost with code 0 held at a 42% input, and code 255's duty after it (corrector_code0) |  | 0, 58.48% |  | 0, above 50% |

The corrector is the switched-capacitor one with its code register reset to 128 and a high-phase extender after its
chain, so that at the corners run no code narrows ckp's high phase below what the divider counts at a 42 to 58%
input (doc/corrector.rst). It takes 2.66 of the 6.57 pJ/bit at tt. The far-end eye at ss_1v14_125c is 14 mV lower
than with the bridge's previous last stage (64.2 mV in the CI run of commit 8f073f3), because the wider OFF pulls
and cancellers that the slow cold corner needs slow the pmos gates, and the estimate at 1e-12 there is 21.2 mV
against its stretch of 20 mV (Design notes, Output stage).

The bridge's own figures come from the nearend bench in the same run (finding 19 of the design review). The ON
current follows the supply and the rppd spread, because the replica holds its unit's load voltage across an rppd
resistor.

| Bridge figure (nearend) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Bridge current, 31 units | 4.03 mA | 3.45 mA | 4.68 mA |
| ON and OFF current of a unit | 129.9 and 0.99 uA | 111.1 and 0.84 uA | 150.9 and 1.18 uA |
| Smallest vds less vdsat of an ON device | 203 mV | 156 mV | 241 mV |
| Ripple of the four levels under PRBS, peak to peak | 16.2 mV | 24.1 mV | 13.4 mV |
| bias_ok after en rises (time-out 6.55 us) | 0.99 us | 1.49 us | 0.89 us |

The lane deck feeds each block group from its own supply source, so the energy from the clock input to the pad is
split by block (finding 27). The duty detector sits in the lane on the clock path with its strobe and swap idle,
as after calibration.

| Energy by block, pJ/bit (lane) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Clock input (clk_in) | 0.04 | 0.03 | 0.04 |
| Corrector (dcc) | 2.66 | 2.35 | 3.00 |
| Divider and serialiser | 0.37 | 0.33 | 0.42 |
| Segment selects and predrivers | 1.50 | 1.31 | 1.73 |
| Bridge, its last stage, back termination and pads | 1.61 | 1.17 | 2.08 |
| Replica | 0.38 | 0.33 | 0.44 |
| Duty detector, idle | 0.02 | 0.02 | 0.02 |
| Total | 6.57 | 5.54 | 7.74 |

The lane bench also times the near-end pad from its own PRBS crossings, in the one circuit from the clock input to
the far end (finding 26). At its 15 ps largest step the even-odd reads 1.43, 5.32 and 0.94 ps at tt, ss and ff,
against the duty bench's 0.19, 0.78 and 0.49 ps at 45% input, and the high less low unit interval 19.5, 26.3 and
15.7 ps, against 6.4, 5.5 and 8.9 ps in the duty bench's one circuit and -2.7, -2.9 and 0.7 ps in the nearend
bench's 1010 run from buffered data (signoff/pending: pad_pwd).

The driver's and the corrector's rows at the two crossed corners that the design finds hardest are rows of
signoff/crossed.toml, which CI runs beside the lane's configuration (doc/crossed_corners.rst). It passed in the same
run.

| Figure (bench, signoff/crossed.toml) | ss_1v14_m40c | ff_1v14_125c | Limit |
|---|---|---|---|
| De-emphasis reached in steps of at most 2 dB (nearend) | 10.40 dB | 10.26 dB | at least 9 dB |
| Largest de-emphasis step (nearend) | 1.75 dB | 1.76 dB | at most 2 dB |
| De-emphasis at code 0 (nearend) | 0.36 dB | 0.44 dB | at most 0.5 dB |
| Common mode at the near-end pad, farthest from 0.6 V (nearend) | 0.574 V | 0.553 V | 0.54 to 0.66 V |
| bias_ok after en rises (nearend) | 1.38 us | 1.45 us | within the time-out of 6.55 us |
| Pulse-width distortion at the pad, high less low UI (nearend) | 4.4 ps | 7.3 ps | under 10 ps, plan |
| ckp duty at code 255 with a 42% input (corrector_ends) | 59.44% | 51.76% | at least 50% |
| ckp duty at code 0 with a 58% input (corrector_ends) | 40.52% | 48.99% | at most 50% |
| End cases in which ckp stopped (corrector_ends) | 0 | 0 | 0 |
| clk312 runs again after rst from code 255 at 58% input (corrector_ends) | yes, 3.54 ns | yes, 2.95 ns | yes |

The other crossings, run by `make crossed` or by `signoff sim` of one bench, meet the same rows, and the corrector's
code 0 case loses no count of the divider at any of the six crossings (doc/crossed_corners.rst). The corrector's
full bench at the locked corners, run on commit 7a9de27 (`make corrector`, schematic), gives a span of 40 to 60% at
tt and ss and 42 to 58% at ff, monotonic, with its largest step at 2.63 ps at tt, over the plan's 2.5 ps
(signoff/pending: corrector_step), and 2.44 and 1.51 ps at ss and ff (doc/corrector.rst).

The serialiser keeps 0 main and 0 post errors in 133 or more bits at 42, 50 and 58% clock duty at every corner,
with its smallest slack 153.8 to 165.1 ps at tt, 84.4 to 148.4 ps at ss and 123.2 to 123.7 ps at ff
(doc/serialiser_timing.rst). The logic bench (RTL simulation in Verilator and Icarus) runs 20 cases with 0
failures and 0 unknown outputs after reset. The channel's loss at 1.25 GHz is 14.15 dB (18.15 dB for the 18 dB
line), and its pulse is within 0.59% of the inverse FFT of S21.

The same run plants four faults, each in a copy of the project, and each is caught by its row: a carry slip in the
logic's midpoint (logic_bench), a segment select with the post-cursor's polarity reversed (deemphasis_range), the
replica's window comparator with its inputs swapped, so that bias_ok never rises and the model's training in the
lane bench ends in the bias time-out (model_training), after which the lane bench stops, and the corrector's
high-phase extender cut from q0's nand, so that code 0 at a 42% input stops the divider at ss_1v14_125c
(corrector_code0_divider; it also left code 255 at 15.0%, the register still at code 0).

The specification asks for the PRBS and far-end eye figures with the extracted bridge. The bridge is not drawn yet,
so these rows are met on the schematic only. The duty bench measures the even-odd at the near-end pad as the mean of
a 1010 and a 0101 stream, in one circuit from the clock input to the far end at the code that the loop applied,
started from a settled run of the same circuit. Its circuits run at a 10 ps largest time step, which puts up to
about 1.4 ps of numerical error into its even-odd (Design notes, Step error in the pad circuit), and starting the
pad's stretches five periods in rather than twelve moved it by about 0.6 ps at tt (Design notes, Fixed holds and
the shortened pad circuit). Its search holds each code a fixed 9 periods, the corrector's settle count at its
slowest corner, and reads the mean of ckp less ckn over the last whole cycle of the divider.

The CI run on a clean clone of commit ea15bd6 took 222.3 CPU minutes and 33.2 minutes on this machine's 8 cores,
with nothing else running, as `.ci/run` printed at its end, under the 240 CPU minutes that a 2-core CI machine
allows in its 120 minutes. A run of commit 6feca38, whose circuits and benches print the same figures, took 207.8
CPU minutes beside other simulations, so the figure moves by several percent from run to run. The benches' own CPU
seconds, which each prints as cpu_s, add up to 219.8 minutes of it; the build, the logic and channel benches, the
logic fault and `make test`, which print none, take the other 2.5. The duty bench's 19 runs hold the largest share.

| Bench | Runs in CI | CPU s a run | CPU s in all |
|---|---|---|---|
| lane (the model's block simulations, training and 1e-12 estimate, then the transistor lane) | 3 corners | 901 to 1255, the model 458 to 526 of them | 3224 |
| lane, with the replica fault (stops after the model's training) | 3 corners | 39 to 48 | 130 |
| duty | 3 corners at 3 input duties, 10 mismatch samples | 258 to 315; 320 to 443 | 6213 |
| nearend | 3 corners and 10 mismatch samples; 2 crossed corners; the segment-select fault | 106 to 140; 110 and 123; 99 | 1621; 233; 99 |
| serialiser | 3 corners at 3 clock duties | 84 to 116 | 902 |
| corrector_ends (crossed) | 2 crossed corners | 166 and 205 | 371 |
| corrector_path | ff_1v26_m40c | 171 | 171 |
| corrector_code0 | ss_1v14_125c; the extender fault | 117; 106 | 223 |
| logic, channel, the logic fault | once each | not printed |  |

## Commands

Run the lane at the typical corner (the model's block simulations, training and estimate, then the transistor
lane) and print its figures, about 13 CPU minutes:

    make lane

Run the tests (the command that CI calls after the sign-off runs):

    make test

`make signoff` runs the whole lane configuration. `make lane-fine` runs the lane at tt with the transistor lane's
largest time step at 5 ps instead of 15 ps, about 40 CPU minutes, for the even-odd at the pad. `make serialiser`
runs the serialiser bench at the three corners and at 42, 50 and 58% clock duty. `make corrector` and `make
detector` run the corrector and detector benches of benches/design.toml at the three corners, outside CI (14 to 16
CPU minutes a corner for the corrector on commit 7a9de27, and 3 to 6 for the detector). `make replica` runs the replica's load-step bench on its four levels
at ff_1v26_125c, ss_1v14_m40c and tt_1v20_25c, outside CI. `make crossed` runs each block's shortest bench at the
crossed corners of benches/crossed.toml that CI leaves out. `.ci/run` builds everything, runs `signoff run` on
each configuration in signoff/ and then `make test`, and prints its own CPU minutes at its end.

## Sign-off

The project needs `signoff`, the workplace's sign-off command, on the PATH, with ngspice 45 (and its shared
library, for the duty bench and the corrector's table in the lane bench), Verilator, Icarus Verilog, Yosys and the
ihp-sg13g2 kit under `$PDK_ROOT`. Its configurations are signoff/lane.toml, which includes the locked limits in
signoff/lane.limits.toml and adds the serialiser's own rows and the corrector's path and code 0 cases, and signoff/crossed.toml,
which holds the driver's and the corrector's rows at two crossed corners at the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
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
