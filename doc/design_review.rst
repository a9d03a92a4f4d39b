Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below is a failing case that they worked through by hand, with the fix that
went into the plan and the test or run that covers it. A second reading of the plan and the specification added rows
12 and 13, a review of the first transistor lane rows 14 to 21, a review of the model and the corners rows 22 to 27,
a review of the sign-off's cost rows 28 and 29, and a review of the range work rows 30 to 37. Row 38 is a fault
found in the built lane. Where the covering part is not built or not met yet, the row says so, and the part stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The divider toggles on the rising clock edge and the 4:2 output moves 100 ps (ff) to 260 ps (ss) later, so a
       post-cursor retimer on either phase of that clock catches the next odd bit. Every second UI then gets a
       pre-cursor, and at code 10 the far-end eye falls from about 90 mV to about 20 mV.
     - Blocking
     - The post stream's odd bit is taken from the main 2:1's odd latch and passes one latch on the 1.25 GHz clock,
       so its delay is set by that clock alone. That latch is the half-UI retimer, a leaf block of its own, which
       drives the post mux with no flip-flop behind it. Every stage's capture edge is stated in
       doc/serialiser_timing.rst.
     - The serialiser bench at tt, ss and ff and at 42, 50 and 58% clock duty, in CI with the project's rows
       serialiser_post_errors, serialiser_post_lag and serialiser_post_strays; the nearend bench's de-emphasis rows.
   * - 2
     - A 6-bit corrector spanning 42 to 58% at ff has a code step of 6.5 to 9.6 ps at ss, and the midpoint of two
       flips can be one code off, giving 11.5 ps or more of even-odd residue.
     - Blocking
     - 8-bit monotonic corrector, step at most 2.5 ps at ss, span at least 40 to 60% at ff.
     - The corrector bench (make corrector, doc/corrector.rst) and the even_odd rows of the duty bench. The
       largest step is 2.12 ps at tt, 2.32 ps at ss and 1.81 ps at ff, and the span 40 to 60% at every corner.
   * - 3
     - At ff with 42% input one flip lies at code 0, the search ends there, the error rule applies mid-scale and
       128 ps of even-odd remains.
     - Blocking
     - A saturated search keeps its end code and sets cal_saturated, with the span margin of finding 2.
     - The logic bench's cases beyond_range_30, beyond_range_70 and one_flip_at_end (logic_bench, logic_cases).
   * - 4
     - A one-pole detector filter leaves 3 to 10 mV of ripple, sampled at one fixed phase by the clk312 strobe, and
       the swap moves it with the signal: 2 to 3 ps of even-odd.
     - Margin
     - A second pole. The model takes the filter's step response and its ripple at the strobe phase from a 300 ns
       transient at two codes.
     - The duty bench and the model bench, which print the filter's time constants, settling and ripple at the
       strobe phase, and the logic bench's case settle_short, in which a two-cycle wait is seen to fail.
   * - 5
     - With only a capacitor on the centre tap, the pad common mode settles where the PMOS and NMOS current sums
       balance through output conductance, so 5% mismatch between one replica unit and 31 bridge units moves it by
       25 to 80 mV sigma.
     - Risk
     - The common-mode loop senses the bridge's own centre tap (built into the replica). The locked row
       common_mode_mismatch runs 10 samples.
     - common_mode_mismatch, ten samples of the nearend bench at tt.
   * - 6
     - A static replica unit shows only its load voltage and midpoint, so the OFF currents drift, and at ss and
       125 C the ON loop raises I_ON and eats the 0.47 V of headroom.
     - Risk
     - OFF-sense devices at voff_n and voff_p with loops of their own (built into the replica).
     - The nearend bench, which prints the ON and OFF unit currents and the ON devices' headroom at each corner
       (README).
   * - 7
     - The parallel word has no clock toward its sender, which then mixes two words in about half of its start-ups.
     - Risk
     - The logic drives word_clk and captures the word mid-period.
     - The logic bench's case word_phases, four resets at both phases of word_clk, no word mixed. The flow's
       timing of the word port waits for the flow.
   * - 8
     - Even-odd printed as even less odd is negative in about half the runs, and a signed value under a lone maximum
       lets -14 ps pass a 10 ps limit.
     - Blocking
     - Signed errors bounded by a maximum are printed as magnitudes, with the signed value under another name.
     - The duty bench prints even_odd_ps as a magnitude and even_odd_signed_ps, and its measurement tests take
       even-odd of both signs.
   * - 9
     - A corrector code that changes a fixed delay after a clk312 edge can land in the corrector's slewing window on
       every step, and a runt edge then clocks the divider.
     - Risk
     - The code is registered into the corrector on the output edge that it does not move.
     - The corrector bench's code-step transient with the divider (min_pulse_ps, divider_edges_missing), which
       found no missing edge and a narrowest ckp pulse of 280 to 290 ps at the three corners. The code register
       now loads on ckn.
   * - 10
     - The bias wait is only a timer, so a latched-up level loop passes unseen, and with no bench clock the
       register port on clk312 cannot be read.
     - Risk
     - The replica's bias_ok, polled by the sequencer with a time-out, and a register port on reg_clk with a
       clk_alive status bit.
     - The lane bench fails when bias_ok is low during its run, and the logic bench's cases bias_never,
       bias_late_7us and no_clock.
   * - 11
     - Simulating the path to the pad at every code pushes the duty bench alone past 30 minutes of CI.
     - Blocking
     - One libngspice circuit in which the Verilated search asks for about 16 codes and one transient checks the pad.
     - CI's recorded run time (README). A duty run took 7.3 to 12.6 minutes in the last CI run, of which the pad's
       check, a replay of main and post into the driver and the line, took 45 to 98 CPU s.
   * - 12
     - Printing every one-sided figure as a magnitude turns a closed far-end eye of -50 mV into 50 mV, which passes
       the 40 mV row, and no setup or hold slack can ever fail.
     - Blocking
     - Only signed errors with a maximum limit are printed as magnitudes. Eye height, eye width and slack stay signed.
     - The measurement tests with a closed eye, which must give a negative height.
   * - 13
     - No bench starts the replica from en low. If the loops settle later than the sequencer's time-out at the slow
       corner, bring-up ends in bias_timeout while every row is met.
     - Blocking
     - The nearend bench raises en with the supply up at every corner and sample, and fails unless bias_ok rises
       within the time-out and stays high. The measured delay goes to the model.
     - The nearend bench raises en at every corner and mismatch sample, into the distributed line: bias_ok rises
       1.29 us after en at tt, 1.45 us at ss and 1.10 us at ff, and 1.01 to 1.88 us in the samples, against a
       time-out of 6.55 us, and must stay high for 1.5 us after it rises.
   * - 14
     - The post flip-flop's master is in series with the odd latch in one low phase, so post needs a low phase of at
       least 318 ps at ss and fails by up to 78 ps at the corrector's end codes.
     - Margin
     - The half-UI retimer, a latch open while ckp is high, drives the post mux with no flip-flop behind it.
     - The serialiser bench at 42, 50 and 58% clock duty at every corner (serialiser_slack). At ss it keeps
       positive slack from 32 to 66% duty (doc/serialiser_timing.rst).
   * - 15
     - Both 2:1 stages switch on the same crossings, so post lags main by one clock phase, and a model that puts
       post at main plus 400 ps is 40 ps off at 45% duty.
     - Risk
     - The model places each post edge at main's next edge, and the serialiser bench compares post with main's
       next crossing.
     - The model's test with an unequal duty, and serialiser_post_lag.
   * - 16
     - The serialiser bench paired each crossing with the next capture edge, so a crossing 10 ps late read as
       +645 ps, and no row held a serialiser figure.
     - Risk
     - Each crossing is paired with its launching edge, then with the next capture edge.
     - tests/test_serialiser.py with a late crossing, and the project's serialiser rows.
   * - 17
     - At ss a 42% input left ckp at 21.4% at every code, because the code register's clock pulse did not reach
       the rail, and the gain fell 2.4 to 1 across the codes.
     - Blocking
     - The code register takes ckn, the gain is more even (1.4 to 1), and both edges pass nmos ramps.
       Cross-coupled pairs make ckn the complement of ckp within 0.85 ps, and narrow steering switches let a
       carry settle within 10 cycles.
     - The corrector bench (make corrector, doc/corrector.rst). The corrector squares 40 to 60% at every corner,
       monotonic, with a largest step of 2.12 ps at tt, 2.32 ps at ss and 1.81 ps at ff. The duty bench's
       even_odd rows at 42, 45 and 58% input.
   * - 18
     - Replica currents, headroom and start-up delays were quoted with no run behind them.
     - Risk
     - Every figure in doc/ and README names its run, or says that it was not recorded.
     - The nearend bench (currents, headroom, start-up), and README's results table.
   * - 19
     - The ON current follows the supply and the rppd spread, 3.4 to 4.6 mA for the bridge.
     - Margin
     - No fix: a reference free of rppd needs a bandgap, which the plan does not have.
     - The nearend bench's bridge_current_ma at each corner (README), and eye_height_slow.
   * - 20
     - The lane bench took 37 CPU minutes at tt, a third of it to find its operating point, and its transient
       4.8 CPU seconds a UI.
     - Blocking
     - The clock path's operating point by source stepping alone and the driver's solution as node sets, a 15 ps
       step, timed byte sources and 130 compared bits.
     - CI's recorded run time and the lane bench's CPU minutes a corner (README).
   * - 21
     - At tt and code 9 the lane's far-end eye is 71.6 mV where an ideal linear driver gives 89.3 mV, and the four
       levels ripple by 13 to 26 mV under PRBS.
     - Margin
     - The loss was traced with the nearend bench's ripple figure and ideal-driver runs: about 6.4 mV is the
       levels' mean droop in the first 100 ns of traffic, which the loops restore within about 300 ns, about
       1.4 mV the edges, 1 to 2 mV amplitude and skew, and 1.8 mV the clock path's even-odd. Nothing cheap was
       found in the driver, and doubling the decoupling gained only 0.2 mV.
     - The nearend bench's ripple_max_mv and the eye rows. The lane's compared bits start about 100 ns after
       traffic, so its eye includes the droop.
   * - 22
     - On fast silicon when warm the ON-level drivers of the replica run out of range: with bcs resistors at 1.14 V
       and 125 C von_n sits at 0.723 V with its driver's input at the rail and bias_ok stays low, and it also stays
       low at 1.20 V and 85 C. The pmos pass's gate can rise only to the error amplifier's output plus the shift
       follower's vsg, both in weak inversion and smaller when hot.
     - Blocking
     - The redesigned replica sends the sense current through a folded cascode into a diode that the pass mirrors
       16 to 1, so the pass gate reaches its rail, and bias_ok rises at ff_1v14_125c, ff_1v20_85c and
       ff_1v26_125c. The review's common-source stage makes the driver's feedback positive (design notes,
       Replica). Every deck that solves the driver with en high starts from the driver settled from en low, which
       the current-mode drivers need (design notes, Operating point with the current-mode level drivers).
     - The row crossed_bias_start of signoff/crossed.toml at ff_1v14_125c in CI. The other fast crossings are in
       Crossed corners (``make crossed``).
   * - 23
     - The corrector's code flops have no reset and load on ckn. At ss_1v14_m40c with a 58% input code 255 holds
       ckp high, so ckn stops, no lower code can load, clk312 stops with it and the logic's time-outs never count.
     - Blocking
     - The code flops reset asynchronously to 128 with the clock path's rst, and no code may stop ckp at any input
       duty from 42 to 58% at any corner, crossed ones included. Four switched-capacitor correctors with that
       reset were designed beside the lane. The fourth, with its edge chain ordered so that no inner phase is
       narrower than ckp's at code 255, keeps ckp running in every end case and recovers from the power-up case at
       all nine corners; with its open plates held and its flops clocked by ckp and ckn it is the lane's corrector
       (finding 32, design notes, Duty-cycle corrector).
     - The corrector rows of signoff/crossed.toml at ss_1v14_m40c and ff_1v14_125c in CI, and the lane's
       corrector_path row.
   * - 24
     - At ss_1v14_m40c the de-emphasis reaches 6.84 dB with a 2.31 dB step, code 0 gives 5.71 dB and the common
       mode falls to 0.50 V. At ff_1v14_125c the corrector squares only 43 to 58%. bias_ok drops once 126 ns after
       rising in one ss mismatch sample.
     - Blocking
     - A redesigned last stage (wider OFF pulls, larger cancellers, 10 pF from each level to ground), predriver
       (one shared minimum input stage) and replica dwell, longer and asymmetric, meet the driver's rows at
       ss_1v14_m40c and hold bias_ok in every mismatch sample at tt and ss_1v14_125c. They are the lane's driver.
       The far-end eye at ss_1v14_125c falls from 64.2 to 51.0 mV with them, above its 40 mV row (design notes,
       Output stage). The switched-capacitor corrector in the lane squares 42 to 58% at ff_1v14_125c (finding
       32).
     - The nearend rows of signoff/crossed.toml at ss_1v14_m40c in CI, and the ss mismatch run in the design
       notes. The corrector's span at ff_1v14_125c is the crossed configuration's corrector row (finding 32).
   * - 25
     - The model bench took the lane bench's block simulations from a cache under a digest of the files they read,
       which missed the model files that the corner's .lib files include and the simulator, so a kit or ngspice
       update would have reused stale parameters, and the sign-off's benches shared results.
     - Risk
     - The cache is removed, and so is the separate model bench. The lane bench makes every block simulation the
       model needs, trains it, makes the 1e-12 estimate and prints the model's rows as its own figures.
     - The rows model_training and stretch_eye_18db, which read the lane bench's figures, in CI.
   * - 26
     - The duty bench replays main and post from ideal sources into the selects, driver and line once its loop has
       settled, so the 2:1 stage's output impedance and the selects' kickback are missing from the circuit that
       gives the even-odd rows at the pad.
     - Risk
     - The lane bench, one circuit from the clock input to the far end, prints the even-odd at the near-end pad from
       its PRBS crossings. With the previous driver it read 2.6 ps more than the duty bench at tt at its 15 ps step,
       and 0.89 ps against the duty bench's 0.86 ps at 5 ps, so the difference was the lane's step and the replay
       stood. With the redesigned driver it read 5.77 ps against 0.65 ps at the 15 ps step and 2.95 ps at 5 ps, so
       the duty bench's pad run is now one circuit from the clock input to the far end at the applied code. At the
       same codes it read within 0.9 ps of the replay at the three corners, so the replay was not what set the
       lane's figure apart (design notes, Pad run as one circuit).
     - The duty bench's even_odd rows, which read the one circuit, and the lane bench's pad_even_odd_ps beside them
       (README).
   * - 27
     - The lane's energy rose from 3.90 to 4.75 pJ/bit at tt with no account of where, because every block draws
       from one supply source in the lane deck, and the predrivers' levelling dummies switch 85 first-stage units
       where 31 carry data.
     - Margin
     - Each block group of the lane deck draws from its own supply source, with the detector in the lane. In the
       redesigned predriver the dummies keep the real stage's load, because without it the small segments came 6
       to 8 ps late, so nothing was taken back, and the wider last stage adds about 0.8 pJ/bit at tt.
     - The lane bench's energy by block at each corner (README).
   * - 28
     - The sign-off costs 304 CPU minutes, and a CI machine may have two cores, so CI would take about 150 minutes
       there against its limit of 120.
     - Blocking
     - The separate model bench is gone, and .ci/run prints its own CPU minutes. The link model's corrector
       session runs at the duty bench's 10 ps step, and the nearend bench's sweep runs at 40 ps with its 1010 run
       apart at 10 ps, each cut with its accuracy in the design notes. The duty bench's pad run as one circuit adds
       about 100 to 230 CPU s a run. The clean-clone CI run of commit 3f3b87a took 343.8 CPU minutes and 49.8
       minutes, against 415.4 and 64.7; the switched-capacitor corrector and the fixed holds came later (finding
       31).
     - .ci/run's printed CPU minutes and README's table of each bench's CPU seconds (finding 31).
   * - 29
     - The pad's high and low unit intervals differ by 26 ps at ss_1v14_125c, which the even-odd rows cancel by
       taking both polarities.
     - Margin
     - The select's post inverter and mux, re-sized, bring the pulse-width distortion at the pad within 10 ps at all
       nine corners in the nearend bench's 1010 run (-2.9 to +7.3 ps), but not over the ten tt mismatch samples
       (-14.3 to +7.6 ps, design notes, Output stage).
     - The nearend bench's pad_pwd_ps at every corner and sample in CI, and the duty bench's pad_pwd_ps at the
       locked corners (signoff/pending: pad_pwd).
   * - 30
     - even_odd_mismatch, met before, gave no figure in two of the ten tt samples once the duty bench's pad run
       became one circuit: in sample 2 the operating point failed, in sample 9 bias_ok stayed low from it.
     - Blocking
     - The pad circuit starts from a settled run of its own sample, the replica's dwell set as an initial
       condition and bias_ok, the centre tap and the pads as node sets. ``signoff sim signoff/lane.toml duty
       --corner tt_1v20_25c --samples 10`` (run s-mm, schematic) gave a figure in all ten samples, 0.03 to 1.03 ps,
       and the clean-clone CI run of commit ea15bd6 0.23 to 1.49 ps.
     - even_odd_mismatch in CI.
   * - 31
     - The sign-off took 363.0 CPU minutes in the clean-clone CI run of commit c9ea864, and on two cores CI has
       120 minutes.
     - Blocking
     - Each code of the duty bench's search and of the link model's corrector session is held a fixed 9 periods and
       read over the last divider cycle; the pad circuit starts from its settled state five periods before its
       first stretch; the link model's start-up runs through a stand-in line, its detector takes its clocks from
       the session and its PRBS fit runs at 20 ps (design notes). The clean-clone CI run of commit ea15bd6 took
       222.3 CPU minutes and 33.2 minutes on 8 cores.
     - .ci/run's printed CPU minutes and README's table of each bench's CPU seconds a run.
   * - 32
     - The switched-capacitor corrector that holds the range was kept out of the lane because its duty at code 204
       at ff_1v26_m40c depended on the codes before it: an open unit's lower plate floated and was pumped below
       ground by the ramp.
     - Blocking
     - A least pmos across every switched unit, gated with its switch, holds an open unit's lower plate at its ramp,
       and the corrector is in the lane with its reset to code 128. In the clean-clone CI run of commit ea15bd6
       code 204 reached from 200 and from 208 reads 6.184 and 6.182 mV of ckp less ckn; at ss_1v14_m40c and
       ff_1v14_125c code 255 takes a 42% input to 59.44 and 51.76% and code 0 a 58% input to 40.52 and 48.99%, ckp
       runs in every end case and clk312 runs again after rst from code 255. Its largest step, 2.63 ps at tt, is over
       the plan's 2.5 ps (signoff/pending: corrector_step).
     - The crossed configuration's corrector rows and the lane's corrector_path row, in CI.
   * - 33
     - The centre tap's target and bias_ok's window follow the supply, so bias_ok can rise with the common mode
       below 0.54 V at 1.14 V.
     - Risk
     - Not built yet: the window placed inside 0.54 to 0.66 V at both supply ends, and the traffic's pull found.
     - Not covered yet (signoff/pending: cm_window); the crossed configuration's common-mode row holds the present
       design.
   * - 34
     - The replica's start-up under traffic is never simulated, while the gearbox sends data in every state.
     - Risk
     - Not built yet: the data held at a constant until bias_ok, or a start-up run under PRBS7.
     - Not covered yet (signoff/pending: startup_traffic).
   * - 35
     - The bridge carries a fifth less current under PRBS7 than at rest.
     - Risk
     - Not built yet: the probe of one unit's gates and the levels, then the last stage or the levels mended so
       that the current under PRBS stays within 5% of its value at rest.
     - Not covered yet (signoff/pending: bridge_traffic_current).
   * - 36
     - The slow-cold mend cost a fifth of the far-end eye at ss and a fifth more energy.
     - Margin
     - None now; the drawn bridge comes first.
     - The lane's eye and energy rows in CI (README).
   * - 37
     - The p levels are decoupled to ground, so a bounce of the bridge supply moves every ON pmos current.
     - Margin
     - Not built yet: the capacitors on von_p and voff_p to the bridge supply.
     - Not covered yet (signoff/pending: p_level_decoupling).
   * - 38
     - At ss_1v14_125c code 0 with a 42% input left ckp a 132 ps runt; c312p stopped.
     - Blocking
     - A one-shot lengthens q0's short high phases.
     - corrector_code0 in CI.
