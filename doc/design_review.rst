Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below is a failing case that they worked through by hand, with the fix that
went into the plan and the test or run that covers it. A second reading of the plan and the specification added the
last two rows. Where the covering part is not built yet, the row names it, and the part stands in signoff/pending.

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
       so its delay is set by that clock alone. That latch is the master of the post 2:1's input flip-flop, because a
       separate latch did not fit the half period at ss. Every stage's capture edge is stated in
       doc/serialiser_timing.rst.
     - Serialiser bench at tt, ss and ff, run by make serialiser and recorded in doc/serialiser_timing.rst (post
       equal to main one UI earlier, crossing lag against 400 ps). The de-emphasis rows wait for the nearend bench.
   * - 2
     - A 6-bit corrector spanning 42 to 58% at ff has a code step of 6.5 to 9.6 ps at ss, and the midpoint of two
       flips can be one code off, giving 11.5 ps or more of even-odd residue.
     - Blocking
     - 8-bit monotonic corrector, step at most 2.5 ps at ss, span at least 40 to 60% at ff.
     - The dcc's span and step per corner, simulated while designing (doc/design_notes.rst). The even_odd rows at
       42 and 58% wait for the duty bench.
   * - 3
     - At ff with 42% input one flip lies at code 0, the search ends there, the error rule applies mid-scale and
       128 ps of even-odd remains.
     - Blocking
     - A saturated search keeps its end code and sets cal_saturated, with the span margin of finding 2.
     - A logic bench case with the duty beyond range. The logic is not built yet.
   * - 4
     - A one-pole detector filter leaves 3 to 10 mV of ripple, sampled at one fixed phase by the clk312 strobe, and
       the swap moves it with the signal: 2 to 3 ps of even-odd.
     - Margin
     - A second pole. The model takes the filter's step response and its ripple at the strobe phase from a 300 ns
       transient at two codes.
     - The duty bench and a logic bench case with a settling wait shorter than the filter. The detector is not
       built yet.
   * - 5
     - With only a capacitor on the centre tap, the pad common mode settles where the PMOS and NMOS current sums
       balance through output conductance, so 5% mismatch between one replica unit and 31 bridge units moves it by
       25 to 80 mV sigma.
     - Risk
     - The common-mode loop senses the bridge's own centre tap (built into the replica). The locked row
       common_mode_mismatch runs 10 samples.
     - common_mode_mismatch, which waits for the nearend bench.
   * - 6
     - A static replica unit shows only its load voltage and midpoint, so the OFF currents drift, and at ss and
       125 C the ON loop raises I_ON and eats the 0.47 V of headroom.
     - Risk
     - OFF-sense devices at voff_n and voff_p with loops of their own (built into the replica).
     - The replica's currents and headroom, simulated at the three corners while designing (schematic, static
       data): ON current 128, 109 and 149 uA a unit at tt, ss and ff, OFF currents 0.81 to 1.19 uA, ON-device
       headroom at least 0.16 V at ss. A replica bench in CI waits for the nearend bench.
   * - 7
     - The parallel word has no clock toward its sender, which then mixes two words in about half of its start-ups.
     - Risk
     - The logic drives word_clk and captures the word mid-period.
     - A logic bench case after resets at both divider phases. The logic is not built yet.
   * - 8
     - Even-odd printed as even less odd is negative in about half the runs, and a signed value under a lone maximum
       lets -14 ps pass a 10 ps limit.
     - Blocking
     - Signed errors bounded by a maximum are printed as magnitudes, with the signed value under another name.
     - The measurement tests with values of both signs. The duty bench is not built yet.
   * - 9
     - A corrector code that changes a fixed delay after a clk312 edge can land in the corrector's slewing window on
       every step, and a runt edge then clocks the divider.
     - Risk
     - The code is registered into the corrector on the output edge that it does not move.
     - A transient stepping the code across mid-scale and both ends while running, simulated while designing. A
       check at ss and ff in CI waits for the duty bench.
   * - 10
     - The bias wait is only a timer, so a latched-up level loop passes unseen, and with no bench clock the
       register port on clk312 cannot be read.
     - Risk
     - The replica's bias_ok, polled by the sequencer with a time-out, and a register port on reg_clk with a
       clk_alive status bit.
     - The lane bench fails when bias_ok is low during its run. The logic bench cases wait for the logic.
   * - 11
     - Simulating the path to the pad at every code pushes the duty bench alone past 30 minutes of CI.
     - Blocking
     - One libngspice circuit in which the Verilated search asks for about 16 codes and one transient checks the pad.
     - CI's recorded run time, once the duty bench exists.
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
     - The replica's start-up from en, simulated at three corners while designing (schematic): bias_ok rises
       1.15 us after en at tt, 1.46 us at ss and 0.93 us at ff, so the sequencer's time-out must exceed 1.5 us with
       margin. The nearend bench is not built yet.
