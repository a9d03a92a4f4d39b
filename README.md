# jamb-bridge

jamb-bridge is a 2.5 Gb/s NRZ transmitter lane in IHP SG13G2 1.2 V CMOS, for chip-to-chip links over a board
trace and a short cable. Its output stage is a current-source-switch H-bridge: each bridge transistor carries an ON
or an OFF current set by its gate level, and there is no tail source in series, so the stage fits under 1.2 V with
its common mode at 0.6 V. A replica sets the four gate levels and holds the bridge's centre tap at half the supply.
The bridge drives 4 mA into a 100 ohm rppd back termination, and a one-tap post-cursor FFE is built from five binary
bridge segments. A half-rate static CMOS serialiser and a duty-cycle corrector feed it from a 1.25 GHz clock.

## Block diagram

```
 bytes b0..b7 (312.5 Mb/s)                          c312p to the logic
     |                                                   ^
     v                                                   |
   8:4 (clk312) --> 4:2 (clk625) --> main 2:1 ----------------> main --+--> seg_select x5 --> predriver x5 --> bridge --> pads --> line
                                       | odd latch                     |         ^ sel0..4                    ^ levels   | ct
                                       +--> post 2:1 (flip-flop) -----> post --+                              replica <--+
 clock 1.25 GHz, 45% --> clk_in --> dcc (code7..0) --> ckp, ckn --> 2:1 stages
                                                          +--> clk_div --> clk625, clk312
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 by the sign-off run of
signoff/lane.toml (`make signoff`, which CI runs). The lane figures come from its lane bench, and the line figures from
its channel bench.

| Figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at the far end | 0 of 172 | 0 of 172 | 0 of 172 | 0, at least 127 bits |
| Far-end eye height at eye centre | 71.6 mV | 53.1 mV | 83.1 mV | at least 40 mV at ss |
| Far-end eye width at zero volts | 0.858 UI | 0.773 UI | 0.852 UI | at least 0.45 UI at ss |
| Energy per bit, clock input to pad | 3.90 pJ/bit | | | at most 10 pJ/bit at tt |

| Line figure (channel bench, line model) | Value | Limit |
|---|---|---|
| Loss at 1.25 GHz | 14.15 dB | 14.0 to 14.3 dB |
| Pulse against the inverse FFT of S21 | 0.59% | at most 5% |
| 18 dB line, loss at 1.25 GHz | 18.15 dB | 18.0 to 18.3 dB |

The specification asks for the PRBS and far-end eye figures with the extracted bridge. The bridge is not drawn
yet, so these rows are met on the schematic only, which the sign-off tool notes for a configuration of kind models.
The lane runs with the de-emphasis code fixed at 9 (9 of 31 units on the inverted post-cursor, 7.6 dB) and the
corrector code fixed at 128 until the logic trains both on the model. The serialiser's own figures at the three
corners are in doc/serialiser_timing.rst, and the far-end eye at tt is doc/eye_typical.png.

## Commands

Run the lane at the typical corner and print its figures (about five minutes of CPU):

    make lane

Run the tests (the command that CI calls after the sign-off runs):

    make test

`make serialiser` runs the serialiser bench at the three corners, and `make signoff` runs the whole sign-off
configuration. `.ci/run` builds everything, runs `signoff run` on each configuration in signoff/ and then `make test`.

## Sign-off

The project needs `signoff`, the workplace's sign-off command, on the PATH, with ngspice 45 and the ihp-sg13g2 kit
under `$PDK_ROOT`. Its configuration is signoff/lane.toml, which includes the locked limits in
signoff/lane.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending with its reason, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a leaf block, and the levels above (clocking, serialiser, driver, lane) |
| channel/ | The line generator and the generated 14 dB and 18 dB line subcircuits |
| benches/ | The channel, serialiser and lane benches |
| model/ | C++ eye and bit-error measurement, shared with the link model to come |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| tests/ | Test programs, tests/cases/ (inputs written here), tests/fixtures/, tests/faults/ |
| doc/ | Serialiser timing, design review, design notes and plots |
