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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 by CI's run of
`signoff run signoff/lane.toml` in `.ci/run` on a clean clone, unless its row names another run. The
model rows come from the link model, with its parameters taken from block simulations at the same corner in the same
run. The lane runs at the de-emphasis and corrector codes that the Verilated logic found on the model, with the
logic's PRBS7 bytes.

| Figure (bench) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at the far end (lane) | 0 of 130 | 0 of 130 | 0 of 130 | 0, at least 127 bits |
| Far-end eye height at eye centre (lane) | 75.0 mV | 61.4 mV | 84.6 mV | at least 40 mV at ss |
| Far-end eye width at zero volts (lane) | 0.826 UI | 0.773 UI | 0.860 UI | at least 0.45 UI at ss |
| Energy per bit, clock input to pad (lane) | 4.57 pJ/bit | 3.87 pJ/bit | 5.41 pJ/bit | at most 10 pJ/bit at tt |
| Model against transistors, far-end eye height (lane) | 2.3% | 1.9% | 1.2% | at most 20% |
| Codes found on the model, FFE and corrector (lane) | 10, 173 | 10, 181 | 10, 181 | |
| Training failures (model) | 0 | 0 | 0 | 0 |
| Eye height at 1e-12 over the 18 dB line, estimate (model) | 35.7 mV | 30.0 mV | 41.6 mV | at least 20 mV, stretch |
| De-emphasis reached in steps of at most 2 dB (nearend) | 10.48 dB | 10.55 dB | 10.57 dB | at least 9 dB at ss |
| Largest de-emphasis step (nearend) | 1.66 dB | 1.58 dB | 1.74 dB | at most 2 dB at ss |
| De-emphasis at code 0 (nearend) | 0.06 dB | 0.06 dB | 0.06 dB | at most 0.5 dB at ss |
| Common mode at the near-end pad, farthest from 0.6 V (nearend) | 0.614 V | 0.577 V | 0.638 V | 0.54 to 0.66 V |
| Common mode, 10 mismatch samples at tt (nearend) | 0.592 to 0.625 V | | | 0.54 to 0.66 V |
| Even-odd after correction, 42, 45 and 58% input (duty) | not measured | 14.6, 15.7, 14.7 ps | 7.9, 8.9, 9.1 ps | at most 10 ps, unmet |
| Even-odd, 10 mismatch samples at tt and 45% (duty) | 8.2 to 16.1 ps, one sample not measured | | | at most 10 ps, unmet |

The bridge's own figures come from the nearend bench in the same run (finding 19 of the design review). The ON
current follows the supply and the rppd spread, because the replica holds its unit's load voltage across an rppd
resistor.

| Bridge figure (nearend) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| Bridge current, 31 units | 4.03 mA | 3.46 mA | 4.69 mA |
| ON and OFF current of a unit | 130.1 and 0.99 uA | 111.5 and 0.83 uA | 151.2 and 1.18 uA |
| Smallest vds less vdsat of an ON device | 203 mV | 155 mV | 240 mV |
| Ripple of the four levels under PRBS, peak to peak | 11.7 mV | 15.5 mV | 14.3 mV |
| bias_ok after en rises (time-out 6.55 us) | 1.39 us | 1.65 us | 0.98 us |

The serialiser keeps 0 main and 0 post errors in 149 or more bits at 42, 50 and 58% clock duty at every corner,
with its smallest slack 153.8 to 165.1 ps at tt, 84.4 to 148.4 ps at ss and 123.2 to 123.7 ps at ff
(doc/serialiser_timing.rst). The logic bench (RTL simulation in Verilator and Icarus) runs 20 cases with 0
failures and 0 unknown outputs after reset. The channel's loss at 1.25 GHz is 14.15 dB (18.15 dB for the 18 dB
line), and its pulse is within 0.59% of the inverse FFT of S21.

The specification asks for the PRBS and far-end eye figures with the extracted bridge. The bridge is not drawn
yet, so these rows are met on the schematic only. The even-odd rows are not met: the corrector's ckn is not the
exact complement of ckp, so the detector balances its averages with ckp near 48.8% duty, and the duty bench measures
even-odd at the main 2:1 output rather than at the pad. At tt the duty bench's offset ramp stopped on a time step
too small in this run, so no tt figure was measured. The corrector bench (`make corrector`, doc/corrector.rst)
gives a largest step of 3.1 ps at tt, 7.0 ps at ss and 2.0 ps at ff against 2.5 ps, with its span 40 to 60% at
tt and ss and 41 to 60% at ff.
signoff/pending lists every unmet row and unbuilt part, and doc/crossed_corners.rst the blocks' runs at crossed
corners.

The CI run took 41 minutes on this machine's 8 cores (251 CPU minutes), against the 30 minutes aimed at, and the
duty bench's 19 runs are the largest share. The minutes of one run of each bench in that run are below, as the
elapsed time of each single-threaded run, which bounds its CPU time.

| Bench | Runs in CI | Minutes a run |
|---|---|---|
| lane (the model's training, then the transistor lane) | 3 corners | 23.6 to 24.1 |
| model | 3 corners | 13.7 to 14.0 |
| duty | 3 corners at 3 input duties, 10 mismatch samples | 5.0 to 8.8 |
| nearend | 3 corners, 10 mismatch samples | 1.4 to 2.2 |
| serialiser | 3 corners at 3 clock duties | 1.8 to 2.3 |
| logic | once | under 0.1 |
| channel | 3 corners | 0.1 |

## Commands

Run the lane at the typical corner (the model's training, then the transistor lane) and print its figures,
about 24 CPU minutes:

    make lane

Run the tests (the command that CI calls after the sign-off runs):

    make test

`make signoff` runs the whole sign-off configuration. `make serialiser` runs the serialiser bench at the three
corners and at 42, 50 and 58% clock duty. `make corrector` and `make detector` run the corrector and detector benches
of benches/design.toml at the three corners, outside CI (about 20 and 3 CPU minutes a corner). `make crossed` runs
each block's shortest bench at the four crossed corners of benches/crossed.toml. `.ci/run` builds everything, runs
`signoff run` on each configuration in signoff/ and then `make test`.

## Sign-off

The project needs `signoff`, the workplace's sign-off command, on the PATH, with ngspice 45 (and its shared
library, for the duty bench), Verilator, Icarus Verilog, Yosys and the ihp-sg13g2 kit under `$PDK_ROOT`. Its
configuration is signoff/lane.toml, which includes the locked limits in signoff/lane.limits.toml and adds the
serialiser's own rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending with its reason, which CI prints. signoff/bridge.limits.toml holds the
locked limits of the drawn bridge, which no configuration includes until the bridge is drawn.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a leaf block, and the levels above (clocking, serialiser, driver, lane) |
| rtl/ | The logic in SystemVerilog, its register table (rtl/README.rst) and its build rules |
| model/ | The C++ link model, eye and bit-error measurement, and the duty plant model |
| channel/ | The line generator and the generated 14 dB and 18 dB line subcircuits |
| benches/ | The channel, serialiser, corrector, detector, nearend, duty, model, lane and logic benches |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| tests/ | Test programs, the logic bench, tests/cases/ (inputs written here), tests/faults/ (planted faults) |
| doc/ | Serialiser timing, corrector, crossed corners, design review, design notes and plots |
