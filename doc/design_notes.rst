Design notes
============

Each failure met while the lane was designed, with its cause and the fix.

Channel
-------

Pulse error of 50% on the first run
   S21 is twice the voltage gain into a matched load, and the reference pulse had not been halved. The channel
   bench now scales the inverse FFT by 0.5.

First netlist at 14.29 dB instead of 14.15 dB
   The bulk delay was fitted as a free term beside the R-L branches, and the highest R-L branch acts as a plain
   inductor in band, so the two traded off by up to 150 ps each round. The fit has no free delay term now, and the
   delay comes from a bounded two-stage grid search on the fit error.

Poor fits from the non-negative least-squares solver
   Its columns differed in scale by about 1e11. The columns are normalised before the solve.

Eye measurement
---------------

Latency off by 0.0005 UI in a closed eye
   The zero crossings were taken around the search's best delay, which in a closed eye lies near a bit boundary,
   so one crossing fell in or out of the window. The crossings are now taken again around the centre derived from
   them until the set stops changing.

An eye width that could not close
   The first width was one UI less the spread of the crossings folded into one UI. Folding keeps that spread under
   one UI, so a closed eye still showed a width of 0.72 UI. The width is now the opening at zero volts around the
   eye centre, inside which every compared bit lies on its own side, and an error at the centre gives a width of 0.

Lane bench
----------

Stand-in divider dividing by four
   The behavioural divider that stood in for clk_div while the bench was debugged toggled on every second clock
   edge, so c312p ran at half its rate and the bench found too few launch edges. The stand-in was dropped for the
   transistor divider, which was already working at the typical corner.

Launch phase guessed from the divider's reset
   The data sources were first timed from an assumed divider phase after reset, which the transistor divider did
   not have. The bench now runs the clock path alone for a few nanoseconds first, reads the first c312p edge after
   reset, and times the launch flip-flops' data half a word away from every edge. It fails if any edge comes
   within a quarter of a word of a data change.

Waveform shorter than the sent bits
   The bits file listed every launched byte, including those still in flight when the transient ends, and the
   measurement refused the waveform. Only the bits that have left the near end before the end of the run are
   written to the bits file now.

Serialiser
----------

Two-stage output mux too slow
   A tri-state mux followed by an inverter took 120 to 145 ps from clock to output at ss with 42 ps clock edges.
   A one-stage mux with its clock devices next to q takes 77 ps.

Slow divider
   ckp to c625p took 500 ps at ss, because the clear gate sat in the slave's forward path, the slave input was
   small, the first buffer drove a fanout of twelve against a fighting cross-coupled pair, and every stage used
   the full-size mux as its clock load. The slave is now cleared by a pull-up on its storage node, its input and
   the output splitter are larger, and the 8:4 and 4:2 stages use a smaller mux (drive 1). ckp to c312p is 433 ps
   at ss.

Skewed divider outputs
   The complements were taken one gate earlier than the true outputs, and c312p carried eight flip-flop clock pins
   directly, a skew of 20 to 45 ps. A matched splitter, and a kit clock buffer as the root of the logic's clock
   tree in the benches, bring it to 10 ps.

Separate half-UI retimer does not fit at ss
   The plan's retimer latch between the main 2:1's odd latch and the post 2:1 put six gate stages into a 400 ps half
   period, and the post stream had 70 errors at ss. The post 2:1's first flip-flop now samples q_odd directly, its
   master latch doing the retimer's work, and the separate retimer block was removed. The post stream is still
   timed by the 1.25 GHz clock alone (doc/serialiser_timing.rst).

Output stage
------------

Gate kick from the last stage
   The last stage's input swings the whole supply while its output moves less than 0.4 V, so for most of the
   input edge neither of its devices conducts, and the input edge couples straight onto the bridge gate. The gate
   nets were kicked by about 0.15 V, which put spikes of 170 mV on the pads at every edge. Half-width devices with
   drain and source on each gate net, driven from the opposite phase, now cancel the kick.

Dummy loads as plain gate capacitors
   The dummies that give every seg_select the load of the largest segment carried no Miller charge, so segment 16
   arrived 13 ps late. Dummy inverters overshot by 10 ps the other way. The dummies now copy the slow stage as a
   capacitor and the fast stage as a loaded inverter, and the five segments lie within 3 ps at tt.

Skew between dp and dn
   The single slow inverter on dp, even at minimum width, was faster than the two fast inverters on dn, a skew of
   19 ps. Longer channels on it and on its dummies bring the crossings within 2 ps at tt and 8 ps at ss.

Skew between main and post
   The post path was 14 ps late on the rising edge, then 2 to 3 ps off once the two input capacitances were made
   equal. The first inverters, the post load and a small dummy on post were resized, and main and post reach d
   within 0.5 ps at tt and 3 ps at ss.

A larger predriver did not speed the pad edge
   Doubling the predriver's output stage left the pad's 72 ps rise time unchanged, because the last stage on the
   replica's levels sets the edge. Doubling the last stage gave 62 ps for 40% more level charge, so it was kept at
   one unit.

Transient aborted by transmission-line breakpoints
   A development bench at ff stopped at 19.2 ns with a time step too small, caused by the breakpoints of lossless
   line elements. Giving the line elements rel=10 cured it.

Level drivers drooping under switching
   With the first replica, the bridge's last stage drew an average of about 95 uA from each n level and 168 uA from
   each p level at PRBS, and the ON levels drifted by 13 to 14 mV over 50 ns, which cut the amplitude to 179 mV and
   lifted the common mode to 0.63 V. The fast ripple stayed under 6 mV, so the decoupling was large enough, and the
   fault was the drivers' DC output impedance.

Replica
-------

bias_ok glitch as en rose
   The comparators' outputs were undefined while the bias ramped, and a single-stage comparator's low output sits
   at its tail voltage, so with ct near 1 V and en low it read as true. Two-stage comparators and a 120 ns dwell
   filter fixed it.

Integrator offset
   A single-stage integrator's output sits 0.1 to 0.2 V from its mirror, and sg13_lv devices give a gain of only
   about 30 at microamp currents whatever their length, which left ct 7 mV high and the ON current 2% high. The
   integrators are two-stage Miller stages, the second stage at the mirror's current density.

Integrator output at the rail when en rose
   The first stage floated while the bias ramped, voff_n went to 0.63 V and ct collapsed. The bias now stays on
   while en is low, the first stage is tied to its mirror and the output is held at a start tap. The second stage
   is switched off while en is low, because its current pulled the high-impedance ladder taps off value.

Levels moved 50 to 80 mV under load
   The follower drivers had a resistor at their internal node, so the load current changed the sense device's
   current. A current-source bias with a resistor-capacitor branch for the high-frequency gain replaced it.

Nested loops with 31 to 45 degrees of margin
   The driver loop's compensation zero sat at 5 MHz, close to the outer loops at 3 to 5 MHz. A 6 pF MOS capacitor,
   the OFF sense attenuated by two and more driver bias moved the inner loops to 16 to 39 MHz at tt, and every loop
   now has at least 55 degrees.

Driver bias off by three
   Mirrors with unequal channel lengths gave three times and a third of the intended current. They now share one
   geometry, and m sets the ratio.

Driver headroom under load
   The drivers' internal node sat at 0.16 to 0.2 V and put the bias device in triode. Wider, well-tied shift
   followers and wider pass devices fixed it.

Common-mode loop too slow, then a right-half-plane zero
   Slowing the ct integrator cut its slew to 0.1 V/us and ct wandered by 0.3 V, so that change was undone. At ss
   the 36 kohm zero resistor was below 1/gm of a 1.25 uA second stage, and the loop had 42 degrees. A 5 uA second
   stage and an 8 kohm resistor give 55 degrees.

OFF-N loop stuck at start-up
   With the OFF current far below its target the sense node sat at vdd, the first stage could not turn on the
   second, and voff_n stayed at 0.06 to 0.25 V for microseconds. A level shift on both inputs and a start from
   above the target fixed it.

Ripple from ground-only decoupling
   Capacitors from each level to ground alone left 20 mV of ripple under PRBS. Each transition moves charge from
   one level of a pair to the other, so most of the capacitance now sits between von_n and voff_n (15 pF) and
   between voff_p and von_p (30 pF), with 2.5 to 5 pF to ground.

Standby current
   With en low, 0.46 mW flowed, because the comparator clear switches shorted their input pairs and two drivers'
   bias went into the safe switches. The clears were removed and bias switches added, and standby is 0.05 mW.

OFF-sense drains on the wrong pad level
   The plan puts the OFF-sense NMOS at the low pad level and the PMOS at the high one, but the bridge's OFF NMOS
   sits on the pad that is high and its OFF PMOS on the pad that is low. The sense devices' drains were moved to
   those levels.

Lane operating point
--------------------

Operating-point hints that stopped convergence
   The whole lane's operating point failed through gmin and source stepping while the deck set the replica's four
   levels and the centre tap by .nodeset, although the clock path with the serialiser and the driver with the line
   each converged alone. Without the hints the lane converged with one version of the replica and failed with the
   next, at tt only.

Lane started from a partial solution
   The bench first solved the clock path and the driver each alone and started the lane's transient from those
   solutions with every other node at zero (uic). The corrector then took up to 12 ns at ff before its output
   toggled, the divider left reset later than in the clock path's own run, and the bench's launch-phase check
   failed at every corner.

Driver held at its own operating point
   The lane bench now solves the driver with the line and the far-end pads alone (main and post held low), and
   holds those node voltages as initial conditions while the whole lane's operating point is found. They are
   released for the transient, and the clock path starts from a true operating point, as in the bench's short run
   that finds the divider's phase.
