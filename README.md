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
                                       +--> retimer --> post 2:1 -----> post --+                              replica <--+
 clock 1.25 GHz, 45% --> clk_in --> dcc (code7..0) --> ckp, ckn --> 2:1 stages, retimer
                                                          +--> clk_div --> clk625, clk312
```

## Results

FIGURES_TABLE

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
