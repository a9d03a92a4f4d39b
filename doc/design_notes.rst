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

Energy by block through current probes
   ngspice's ``.probe i(...)`` was tried first to split the lane's supply current by block, without changing the
   subcircuits. ngspice 45 ignores it for an instance inside a subcircuit (it warns that it cannot find the
   instance line), so it could measure only the whole lane. The clocking, driver and lane subcircuits now take one
   supply port for each block group, the lane deck feeds each from its own source, and the other benches tie the
   ports together.

Even-odd at the pad read through the lane's time step
   The lane's own even-odd at the near-end pad read 3.44 ps at tt against the duty bench's 0.86 ps at 45% input,
   a difference above the 1 ps that would call for the duty bench's pad run to become one circuit. The lane's
   15 ps largest step moves the clock's crossings by 4.9 to 9.0 ps against a 2 ps run. The tt run's lane deck,
   run again with a 5 ps largest step (schematic, 24 CPU minutes), gave 0.89 ps at the pad, 0.03 ps from the duty
   bench's figure, and a far-end eye 0.25 mV higher. The difference therefore comes from the lane's step, and the
   duty bench's replay stands. The 15 ps step stays for the sign-off's eye rows, and ``make lane-fine`` runs the
   lane at 5 ps.
   With the redesigned driver the same target on commit f6c6487 gave 2.95 ps at tt (schematic), against 5.77 ps at
   the 15 ps step in the CI run of commit f6c6487 and the duty bench's 0.65 ps, so with this driver the step does not
   account for the whole difference; the duty bench's pad run then became one circuit (Pad run as one circuit).

Fewer skipped bits weighed
   The lane compares 127 bits after 24 skipped ones, and the bytes are whole, so the transient covers 152 bits and
   the latency. The far-end waveform of ``signoff sim signoff/lane.toml lane --corner tt_1v20_25c`` (run p-lane-tt,
   schematic), cut where a shorter run would stop and measured again, gave an eye of 69.512 mV and 0.865 UI after
   24 skipped bits, 66.56 mV and 0.838 UI after 20 or 16, and 66.54 mV and 0.799 UI after 12: the first bits after
   the all-low start still carry that long run's tail. Only 16 skipped bits would save a byte, 3.2 ns of the 82.6 ns
   transient, so the 24 stay.

Clock source without breakpoints weighed
   ngspice cuts its step at each corner of a pulse or pwl source, so the lane's clock, four corners a period, sets
   about a quarter of the deck's 7967 time points (82.6 ns at a 15 ps largest step would need 5507). The same
   trapezoid written as a behavioural source of time, which sets no breakpoints, ran the tt lane deck of run
   p-lane-tt in 181 CPU s against 230 s (6242 points), but the eye moved from 69.512 to 70.008 mV and 0.8648 to
   0.8624 UI, and the pad's even-odd from -7.58 to -4.35 ps, more than the 0.2 mV and 0.005 UI that the 15 ps step
   is held to, since the step now lands anywhere on the input's 40 ps edges (schematic, deck run outside the bench).
   The clock keeps its pulse source. The same change to the nearend sweep's data and select sources took its
   transient from 24.2 to 20.6 CPU s and moved the de-emphasis at code 2 by 0.05 dB and the range by 0.036 dB,
   more than the 0.03 dB of its step study, so it was not taken either.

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

Post flip-flop in series with the odd latch
   The post 2:1's input flip-flop sampled q_odd, so its master and the odd latch shared one low phase, and post
   failed from about 60% clock duty at ss while main still worked. An earlier separate retimer had failed only
   because a flip-flop still followed it, six gate stages in one half period. The half-UI retimer is back as a leaf
   block, a latch open while ckp is high that drives the post mux with no flip-flop behind it. At ss and 42% duty
   the retimer path keeps 132 ps, and at ss the serialiser keeps positive slack from 32 to 66% duty.

Post mux missing from the netlist
   signoff writes a cell's netlist with only the subcircuits that the cell uses, so a post mux written beside
   latch_mux was dropped and ngspice stopped on an unknown subcircuit. latch_mux is now its even flip-flop followed
   by latch_mux_post, which the post 2:1 uses alone.

Serialiser bench too slow for three clock duties
   A run took 7.8 CPU minutes at ss. Twenty bytes, bytes driven through device inverters instead of standard-cell
   flip-flops, and a 25 ps step in the long run bring it to 2 to 3.5 CPU minutes. The step changed every ss slack by
   2 ps or less, and the retimer's hold slack by 7 ps.

Serialiser bench cost in CI
   The nine runs in CI took 3.5 to 4.9 minutes each on a slow day. Eighteen bytes instead of twenty still compare
   133 bits at ss and 42% and 134 at tt and 50% (at least 127 in the rows), the run stops 1.5 byte periods after the
   first launch's last byte instead of 3, KLU solves both kinds of deck (the same time points, the waveforms within
   1 uV and every figure the same at tt and 50%, 11% less CPU), and each sampling deck stops one clock period sooner:
   its stop had counted the retimer's probe edge from 0 where the measure counts it from 1, and the sampling points
   did not move. In ``signoff sim signoff/lane.toml serialiser --corner tt_1v20_25c --at duty=0.5`` runs side by
   side (schematic) a run fell from 225 to 185 CPU s. At ff and 50% post's worst lag had
   fallen in the 16 bits no longer compared, so post_lag_error_ps went from 3.6 to 3.36 ps; every slack is the same
   in the runs at tt 50%, ss 42% and 58% and ff 50%. The nearend bench keeps the default solver: in KLU mode ngspice
   refused the measurement run's nodesets, and the start-up's operating point with en low diverged.

Slacks wrapped around a period
   Each crossing was paired with the first capture edge after it, so a crossing 10 ps late read as +645 ps. Each
   crossing is now paired with the edge that launched it, then with the next capture edge.

Runts unseen by centre sampling
   With the retimer bypassed, post had no bit errors, but 41 of its 114 crossings were runts late in the UI. The
   bench now counts crossings of main and post that lie more than a quarter UI from every clock crossing.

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

Redesigned driver first kept out of the lane
   The six notes that follow, and the Replica section's notes from Level drivers out of range when fast and hot
   on, describe a redesign of the bridge's last stage, the predriver and the replica's level drivers for the crossed
   corners. It met the nearend rows at ss_1v14_m40c and ff_1v14_125c in a CI run on a clean clone of commit
   62eb840, but in the same run the driver's operating point failed dynamic and true gmin stepping and source
   stepping in the model's path deck and the duty bench's pad replay, and bias_ok fell in one tt mismatch sample of
   the nearend bench, so it was first taken back out. The Replica section's last two notes mend those two faults,
   and the redesign is now the lane's driver.

Far-end eye at ss lower with the redesigned last stage
   With the redesign the far-end eye at ss_1v14_125c is 51.0 mV against 64.2 mV before, and its width 0.862 against
   0.791 UI (``signoff sim signoff/lane.toml lane --corner ss_1v14_125c``, schematic). Both drivers train to the same
   codes, and the model's eye falls by about 14 mV at every de-emphasis code, so the edges changed and not the
   training. In the model's edge deck segment 16's near-end edge takes 164 ps from 20 to 80% against 82 ps, because
   its pmos gate falls in 137 ps against 66 ps: the wider OFF pulls and the larger cancellers load it, and its ON
   pull, with its source at von_p of 0.39 V, has little drive when hot. Its far-end one-UI pulse falls from 67.2 to
   62.6 mV, and the levels' sag under PRBS adds a little (the model's activity gain 0.840 against 0.875). ON pulls
   of 5 um, cancellers at 1.0 times, upper p cancellers halved and predriver last stages 1.5 times wider, alone and
   together, recovered at most a quarter of the loss and each undid part of the cold corner's mend, so none was
   kept. The row (at least 40 mV) is met.

Slow OFF pull at the slow cold corner
   At ss_1v14_m40c the OFF levels sit near 0.48 and 0.65 V, so the devices that pull a bridge gate to its OFF
   level had little more than 0.65 V of gate drive, and the nmos among them a body effect besides. The gates took
   more than a UI to turn off, which gave 5.71 dB at code 0, a range of 6.84 dB and a common mode of 0.50 V. The
   redesign's OFF pulls are 6 um (pmos) and 3 um (nmos) a unit, its ON pulls 3 and 2 um.

Select change read as de-emphasis
   At ss_1v14_m40c a code's select change reached the pad within half a UI of the previous code's last steady read,
   because the select path has up to two gates fewer than the data path and the path is slow there, so a segment
   moving to the inverted post stepped the level that was being read. The nearend bench now changes the selects
   one UI later in the redesign's version of the bench, still in a run of zeros.

Cancellers as speed-up capacitors
   The half-width cancellers left code 0 at -0.5 dB at ss_1v14_m40c, and a quarter width -1.5 dB. Driven from the
   opposite phase they push each gate the way it is going with charge from the predriver's supply. At 1.25 times
   the width they copy, the levels' sag under 1010 there fell from 34 to 20 mV. At three quarters, with the level
   decoupling below, bias_ok fell under PRBS at ss_1v14_m40c and the energy fell only 0.12 pJ/bit.

bias_ok lost under PRBS, and common-mode ripple of the levels
   With the wider last stage and half-width cancellers, bias_ok fell 22 ns into the PRBS at ss_1v14_m40c, because
   the levels sagged by 15 to 20 mV and the replica unit, which runs on them, left its ON window. Larger cancellers
   cut the sag, but the levels still rippled by 25 to 29 mV under PRBS at ss and ff, because the kicks move both
   levels of a pair together, which the replica's pair capacitors do not hold. More capacitance between the pairs
   changed nothing. 10 pF from each level to ground in the bridge brought the ripple to 10 to 20 mV.

Pulse-width distortion from the select's slow edges
   The select drives 17 units of predriver input, and at ss its output barely swings the supply within a UI, so
   the threshold of the predriver's first stage sets how long each high UI lasts. The former slow stage on dp had a
   long, weak nmos and its threshold high, and the 1010 run's high UI came out 42 to 50 ps short at ss against 5 ps
   long at ff. One shared minimum input stage halves the select's load. Its pmos width trims the distortion
   steeply and alike at every corner: 0.3 um gave 25 to 60 ps long, 0.45 um 17 to 41 ps short, and 0.375 um gives
   1.6 to 7.5 ps long at the six corners where the bench runs through. The same steepness makes the figure
   follow the input stage's mismatch: the ten samples at tt gave -10.1 to 20.5 ps, three of them above 10 ps. The
   sg13g2_buf_1 that feeds main in the bench contributes 6 to 14 ps of short high UI of its own, and the select 4
   to 18 ps more.

Unloaded dummies put the small segments late
   Dummies with their outputs left free would have cut the levelling's switched gate from 0.30 to 0.07 um2 a unit,
   but the four small segments then reached dp 6 to 8 ps after segment 16 at tt, so the dummies keep the real
   stage's load and the five segments lie within 0.2 ps. The levelling still switches 85 units of input stage.

Select's post path stretching the high unit interval
   The nearend bench's pulse-width distortion at the pad read +11.3 ps at the crossed corner ff_1v14_125c, over the
   10 ps that the design review asks at every corner. A trace along one segment of each kind (the nearend deck with
   every stage's output saved, and a cut-down deck of the selects, predrivers and bridge with the levels held, both
   outside the benches, schematic) put the cause in the select's post path, which lengthened its segments' high UI
   by 25 to 65 ps across corners while the main path shortened its own by 1 to 11 ps. Its single inverter's
   0.27 um nmos let postb fall slowly into the delay-matching load, and at code 9 this offset the main path's error
   at tt and ss but not at ff_1v14_125c. The bridge adds less than 1.5 ps and the predriver -3 to +7 ps. The post
   inverter's nmos is now 0.4 um with a lighter load, and a stronger mux whose output pmos of 2.2 um sets the
   select's rise against its stacked fall centres the pad between ss_1v14_125c and ff_1v14_125c. The nearend bench
   (``signoff sim signoff/lane.toml nearend``, ``signoff sim signoff/crossed.toml nearend`` and ``signoff sim
   benches/crossed.toml nearend``, schematic) reads -2.9 to +7.3 ps at all nine corners with every other row as
   before.

Spread of the pulse-width distortion over mismatch
   Over the ten tt mismatch samples of the nearend bench the distortion reads -14.3 to +7.6 ps (``signoff sim
   signoff/lane.toml nearend --corner tt_1v20_25c``, schematic). In the cut-down deck over ten seeds the largest
   single source is segment 4's select, -16.7 to +18.5 ps alone: its small main inverters, the same in every
   segment whatever its weight, turn the buffered data's edges of 86 to 121 ps, and that select carries 16 of the
   31 units. Re-centring moved the mean and not the spread, and larger select inverters loaded the data nets, whose
   own edges then slowed, so neither narrowed it (signoff/pending). A buffer ahead of the selects, which would give
   their first inverters sharp edges without loading the 2:1 stage, is the next step.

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

Replica start-up with the distributed line
   After en rose with the distributed line, ngspice stopped near 450 ns with a time step too small, and the start-up
   run stood the line in by one R-C section for a while. The cause was not the line's common mode, which rings 107
   mV peak to peak after en and falls under 3 mV within 150 ns. The line's T elements read their input one delay
   back from a stored history, and a time step longer than the shortest delay, the cable's 1.23 ns, extrapolates
   that history; the error grows until the step collapses (near 500 ns with a 5 ns limit, just after 3.5 us when
   short steps were kept only until then). The start-up run now keeps its step below 0.99 of the shortest delay,
   read from the line netlist, and runs the distributed line. It stops 1.5 us after bias_ok rises, more than ten
   time constants of the slowest level loop, and its last 5 ns give the measurement run's settled state, which
   replaces a second settling run. Against the R-C section the start-up delay went from 1391 to 1293 ns at tt, 1650
   to 1450 ns at ss and 980 to 1102 ns at ff. The limit was 0.9 of the delay at first; ngspice never exceeds it, and
   0.99 took 9% off the run's time points at tt with the delay later by 0.5, 0.02 and 1.0 ns at tt, ss and ff.

Operating point with en low and the distributed line
   In DC ngspice makes each T element a short of gmin times its impedance, and the three coupled T elements of a
   section close a loop of such shorts. The operating point with en low failed in four of ten mismatch samples at
   ff_1v26_m40c, with every node not a number. The start-up run sets gmin to 100 pS, and all ten converge.

Pads at 1.09 V with en low
   Leakage set the floating pads near 1.09 V, so raising en moved the line's common mode by half a volt. A switch
   holds ct at tap600 while en is low.

bias_ok never rose in a mismatch sample
   The ON-loop integrator sums two pairs into one 2 um2 mirror, so the mirror's mismatch counts twice at the input.
   In one sample at tt the mirror carried 1.72 uA against 1.39 uA in its load, the loop settled 20 mV off, the ON
   current fell to 103 uA and the ON window held bias_ok low. The mirror and load are 8 um by 4 um, with the second
   stage at the same geometry.

bias_ok rose and fell again in a mismatch sample
   In another sample bias_ok rose at 1.16 us and fell at 1.26 us. The dwell capacitor was tripled, and the dwell is
   145 ns at tt. The cause of the drop was not found, so the longer dwell may only hide it.
   With the distributed line, mismatch sample 8 at ss_1v14_125c shows the cause: bias_ok rises 1482 ns after en and
   falls 126 ns later, when the centre tap overshoots its window's upper edge (0.622 V against 0.608 V), and rises
   for good at 1910 ns. The dwell was too short for the common-mode loop's overshoot. The redesign's longer dwell
   and its asymmetric clear mend it (bias_ok cleared by a sag under a change of activity, below).

Operating point with en high in a mismatch sample
   One sample's operating point failed after gmin stepping, source stepping and the transient operating point, in a
   pad's ESD diode. The nearend bench settles the driver in a short run from en low first and passes its node
   voltages as node sets.

A figure garbled by a solver note
   At ff, ngspice's note on gmin stepping landed inside a printed line and garbled a figure. The nearend bench
   writes its operating-point figures to a file of their own.

Data delay beyond the search window
   At ss the delay from the data source to the near-end pad is 883 ps, beyond the bench's first window of 2 UI, so
   the transition bits were misread. The window is 3 UI.

Level drivers out of range when fast and hot
   The pmos pass of the sourcing driver carried its sense bias always, and its gate could rise only to the error
   amplifier's output plus the shift follower's vsg, so von_n could not fall below about 0.72 V and bias_ok never
   rose at ff_1v14_125c, ff_1v20_85c and ff_1v26_125c. The common-source stage from the sense node that the design
   review suggests turns the driver's feedback positive, because the sense node rises with the level in both
   polarities of the sense. In the redesign the sense current goes through a folded cascode into a diode of the
   pass's length, and the pass mirrors that diode 16 to 1, so the loop has an even number of inversions and the pass
   gate reaches its rail.

Fold's current source in triode
   The first cascode bias came from a long diode (L = 4 um), whose vgs does not follow the 0.13 um fold over
   temperature, so the fold's source sat at 34 mV at ss_1v14_m40c and the sense went into triode at
   ff_1v26_125c. A diode of the fold's own length plus 72 kohm of rppd holds that node near 0.2 V at every corner.

One wide sense finger
   One 48 um sense finger at 120 uA railed the von_n integrator at tt and ran the ON current 12% high, because
   that finger reads 0.67 V of threshold in the kit's model against 0.42 V for an 8 um finger. Six 8 um fingers
   at 60 uA give the low vsg that the level's floor needs.

Mirror ratio and phase margin
   At a ratio of 32 the pass gate's pole fell with the diode's share of the current, and the drivers' margins fell to
   20 to 50 degrees. At 16 every driver has at least 65 degrees, crossing over at 14 to 130 MHz (hand decks broken at
   the pass gate, schematic, not repeated by a bench). The step responses of the redesign's load-step bench
   (benches/replica.py in the same history, ``signoff sim benches/design.toml replica``) at ff_1v26_125c and
   ss_1v14_m40c show at most 3% overshoot on von_n, voff_n and voff_p and about a third on von_p, whose overshoot
   belongs to the centre-tap loop through the bridge's gain of 9.

Slow start-up with the new drivers
   Started from vss and vdd as before, the ON loops took 2.5 us at tt and 3.5 us at ff_1v26_125c, because the new
   level shift of about 0.46 V put both levels far from their targets and the centre-tap integrator slews at
   0.3 V/us. They now start from tap250 and tap950, and start-up takes 0.8 to 1.6 us.

bias_ok dropped after rising in a slow mismatch sample
   In one sample at ss_1v14_125c bias_ok rose 1482 ns after en and fell 126 ns later as the centre tap overshot its
   window. The redesign's dwell capacitor is three times larger, so the windows must hold about 450 ns at tt before
   bias_ok rises. In ``signoff sim signoff/lane.toml nearend --corner ss_1v14_125c --samples 8`` (schematic,
   redesign) bias_ok rose once in every start-up, 1421 to 1573 ns after en, and that sample now holds from 1514 ns.

Levels sag under PRBS with the new drivers
   The four levels move 10 to 20 mV toward each other under PRBS, stepping at each transition and recovering in about
   10 ns, so the ripple at the locked corners rose to 14 to 24 mV. With 60 uA on every driver the centre tap drifted
   below its window at ss_1v14_m40c. 80 and 120 uA on the p pair's drivers fix that corner, but in mismatch sample 2
   of the run above bias_ok still falls 86 ns into the measurement run, as the replica unit leaves its ON window, and
   in CI's run one tt sample lost bias_ok the same way. An ac-coupled diode or a booster beside it raised the loop
   gain at 10 kHz by about 10 dB and moved neither the ripple nor the common mode. The likely cause, not shown by a
   run, is that the old drivers' gain rose with the pass current and the current-mode driver's does not. The next
   note keeps bias_ok through such a sag.

bias_ok cleared by a sag under a change of activity
   A hand rerun of the tt sample that lost bias_ok (the nearend bench's deck of that sample with 1.6 us of PRBS and
   the line stood in by its resistance and capacitance, schematic) shows the replica unit's ON current falling as the
   levels sag at the start of the PRBS, so its ON window trips at 100.6 ns, and the loops restoring the current
   within about 300 ns, after which no window is missed again. The dwell is now asymmetric. Before bias_ok rises any
   miss clears the dwell capacitor at once, as before, and en low clears it at once through a device of its own.
   After the rise a miss discharges it through a 1.25 uA sink, the charge current, so a miss must last about a
   microsecond at tt before bias_ok falls. In ``signoff sim signoff/lane.toml nearend --corner ss_1v14_125c
   --samples 10`` and the tt run with its ten samples (schematic) bias_ok rose once and held in every sample,
   sample 8 at ss, whose centre tap had overshot its window 126 ns after the rise with the previous replica, among
   them. A true loss of bias now shows on bias_ok about a microsecond late, and a miss shorter than that does not
   show at all. The sequencer reads bias_ok only while it waits for the bias, with a time-out of 6.55 us.

Operating point with the current-mode level drivers
   With the redesigned drivers the driver's operating point with en high failed every method in the model's path
   and edge decks and the duty bench's pad replay. A supply sweep with en high at ff_1v26_m40c reaches the same
   single solution that source stepping finds, so the circuit has one operating point and the solver loses its way
   to it. Each new driver's pass gate reaches its rail with no DC path but its diode, so beyond its sense bias a
   driver can only source or only sink, and from a guess of zero the last stage's gates ask the levels for current
   in the direction they cannot give. Swapping drivers showed the n pair's as the cause, and with the line's T
   elements the pads are near singular at the default gmin as well. A 1 Mohm keep-alive on each pass gate, a gmin
   of 100 pS alone and nodesets on the replica's nodes alone did not converge everywhere. Every deck that solves
   the driver with en high now starts from the driver settled from en low under the deck's own inputs, as the
   nearend bench did already: a transient of about 20 CPU s with the line stood in by its 8.4 ohm and 121 pF, whose
   last point gives nodesets for every node of the driver and the pads, and the decks run at gmin 100 pS. Hand
   operating points of the model's path deck, the pad replay and the lane's driver at the five corners and in
   mismatch samples at tt, ss and ff (schematic) converged with no stepping.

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

Line started with the wrong wave
   Holding the driver's operating point as initial conditions left the line's delay sections with another wave:
   the far end sat at -37 mV instead of -73 mV for the line's 7.85 ns delay, and the line's slow tail carried the
   difference into the compared bits, 2.4 mV at the first and 0.9 mV at the 150th. The driver's solution now goes
   in as node sets, and the lane's operating point converges in 6 Newton iterations instead of 442 CPU seconds of
   gmin and source stepping.

Latches high before the first byte
   The clock path with the serialiser fails gmin stepping even alone, at tt, because of its held latches, and at ss
   and ff gmin stepping succeeded with the latches high. A high start moved the compared samples by 10 to 3 mV and
   the eye by 1.1 mV and 0.037 UI. The clock path's run now uses source stepping alone (about 200 iterations at
   every corner), and the bench fails if main or post start high. The bytes are held low until the first launch,
   as the logic's reset leaves them.

Time step bound by the clock path
   Against a 2 ps run, the crossings of ckp and ckn moved by 3.2 to 4.3 ps at a 10 ps step, 4.9 to 9.0 ps at 15 ps
   and 8 to 19 ps at 20 ps, while gear integration moved them by 10 to 14 ps. The lane runs at 15 ps, within
   0.16 mV and 0.004 UI of the 10 ps run at tt. Device evaluation takes 86% of the transient.

Launch flip-flops replaced by timed sources
   The eight kit flip-flops that launched the bytes were 15% of the deck's transistors. Each byte now changes 200 ps
   after a rising edge of c312p through a kit buffer, with 24 fF on c312p for the flip-flops' clock pins. The eye
   moved by 0.05 mV and 0.001 UI.

Link model
----------

Far end drifting over long runs
   Each edge response was first carried to its own final value, so a rise and a fall ended 0.03 mV a unit apart,
   and over 2000 PRBS7 bits that built up to half a volt. Every response now ends on one common unit step, and the
   model refuses responses whose rise and fall do not end on opposite values.

Tail scaled from the wrong half-way point
   The line's tail was aligned by the half point of the response's value at the end of its window, which comes
   before the true half point, and a first-order test edge ended 4% low. The alignment now uses half of the
   estimated final value and repeats until it settles.

Isolated edges overstate the PRBS eye
   Edges 4 ns apart superposed for PRBS7 at code 9 gave 80.0 mV, where the driver and line gave 74.5 mV on the same
   bits at tt. The ones were 10 mV low and the zeros matched, because the replica's levels sag under sustained
   switching. A gain and offset fitted from a 100-bit PRBS7 driver run (0.907 and -4.1 mV at tt) bring the model to
   72.5 mV.

Slow superposition and eye measurement
   Interpolating every response at every grid point took 3.2 s per 100,000 bits and the eye's search 4.6 s.
   Sampling each response once per grid phase, and guessing the index from the even time step, brings both to
   1.2 s.

Link model's logic never saw a reset edge
   The link model built the logic with rst_n already low, so the asynchronous resets never saw a falling edge and
   the detector began settled at a random power-up code rather than the reset code 128. The one driver of the
   Verilated logic, which the link model, the duty loop and the logic bench now share, lets rst_n fall once before
   the first clock edge. The calibration's codes and the model's eye did not change on the last CI run's parameter
   files, because the detector settles for microseconds before the first strobe.

det_out before it is valid
   The link model and the duty loop read the previous answer of the detector in the half clk312 period after a
   strobe, where the logic bench reads the inverted one. The shared driver now gives the inverted answer until det_out
   is valid, in all three, and no output changed, which shows that the logic samples det_out only once it is valid.

A bias_ok that never rises stopped the model bench
   The driver runs failed on a low bias_ok before the start-up run, so a replica whose window never held crashed
   the bench instead of failing training. The start-up run now decides: a start-up that never raises bias_ok is
   given to the logic as a bias_ok that never rises, which the sequencer's time-out reports in training, and a
   start-up that does raise it makes a low bias_ok in a driver run fail the bench.

Corrector table cost
   The corrector's duties at the codes that the search strobes took 62% of the model bench, in three transients.
   Starting from codes 0, 128, 160, 176, 192 and 255 and adding the neighbours of the code the search would apply
   gives two transients, 220 simulated cycles instead of 258 at tt and 290 at ss. Holding neighbouring codes 5
   cycles instead of 14 read the duties 0.03 to 0.22% low and moved the applied code at tt by one, so every code is
   still held the corrector bench's full settle count.

Corrector table time step
   The table's transients run at the corrector bench's 6 ps largest time step. At 12 ps ckp's high time moved by
   0.25 to 0.4 ps at tt and ss (0.5 to 1 ps in the cycle of a code change) and the run took 35% less CPU, but at ff
   codes 165 and 166 then read 50.18 and 50.12%, a duty that falls with code, which the model refuses. The table
   stays at 6 ps.

Block simulations made twice in one build
   The lane bench trains the model before it runs the transistors, so the model bench repeated every block
   simulation at the same corner, 38 of the last CI run's 290 CPU minutes. The block simulations were then kept
   under a digest of what they read for the model bench to take, which the next note undoes.

Block simulations shared through a cache
   The kept block simulations were found by a digest that read the .lib files named in the corner's header but not
   the model files that those include, nor the simulator, so a kit or ngspice update would have reused stale
   parameters, and the sign-off's benches must share no results in any case. The cache is gone, and the model
   bench and the lane bench each simulate every block they need. To pay for it the corrector's table runs in one
   paused transient of ngspice's shared library, each code held until the mean of ckp less ckn moves by less than
   0.25 mV in each of two periods (8 to 16 periods where the two transients held 14 cycles a code and restarted
   from an operating point), the detector's filter steps take the clocks of codes 0 and 255 from that transient
   instead of two clock path runs of their own, the comparator's ramps are half as long, the lane trains without
   the 18 dB line, which only the estimate reads, and a start-up that never raises bias_ok skips the PRBS fit and
   the 18 dB line. In runs of ``signoff sim signoff/lane.toml model --corner tt_1v20_25c`` before and after,
   with other runs beside them (schematic), the model bench fell from 1366 to 989 CPU s with the same codes, the
   model's far-end eye within 0.01 mV and its estimate within 0.001 mV, and the session's duties lay within 0.01%
   of the two transients'. In the CI run that followed it took 887 to 942 CPU s a corner. KLU ran a 74 ns corrector
   transient 8% faster but settled on another power-up state of the code register, and fails the driver's
   operating point, so the benches keep the default solver.

Corrector simulated where bias_ok never rises
   With the replica's window inputs swapped (the planted replica fault) bias_ok never rises, the logic holds its
   reset code and never strobes the detector, yet the model bench still ran the corrector's session at codes 128
   and 255. The fault's three model runs share two cores in the fault phase, so they ran two at a time for 9 of
   the CI run's minutes. The corrector's table is now the provisional line in that case, named as such like the
   detector's, and a ``signoff sim signoff/lane.toml model --corner ss_1v14_125c`` run with the fault planted took
   2.8 minutes (edges 49 s, the start-up to the time-out 115 s), against 3.8 to 5.7 minutes a run in that CI run.
   In the two CI runs that followed the fault's model runs took 1.7 to 2.6 minutes and the fault phase 4.1 to 4.3
   minutes.

Corrector session codes far from 50%
   The session held every code until it settled, though for the search only the side of 50% matters at most codes.
   A code other than 0 and 255, whose clocks the detector's filter steps take, now ends once its response is in its
   tail (three steps of one sign, each no larger than the one before, after five periods) and its mean lies further
   from zero than 10 mV plus what is still to come, bounded by a ratio of at least 0.75 from one period to the next.
   Its duty is the share of its last period above half the supply, with the rest of the response that the last two
   steps' ratio gives. In ``signoff sim signoff/lane.toml lane --corner tt_1v20_25c`` codes 192, 176, 128 and 168
   ended after 7, 6, 7 and 10 periods instead of 13, 10, 12 and 13, their duties 0.07, 0.17, 0.04 and 0.00% from the
   settled ones, and the lane ran at the same codes (10 and 160) with the model's eye the same to 0.001 mV
   (schematic). The model bench at ff_1v26_m40c found the same codes and the same estimate (41.5 mV) as the last CI
   run in 809 CPU s. A first version read such a code's duty from ckp's last two whole cycles plus the remainder,
   but those cycles lie up to a period before the last mean's window, and on the corrector test's synthetic settling
   clock it read a code 1.2% high; the share of the last period above half the supply is read over that window.

Path after the detector in one circuit
   The 2:1 stages, the driver and the line in one circuit found no operating point at ff (gmin and source stepping
   both failed at a pad clamp), though each part alone converges at once. Their two operating points, found
   apart, now start the path run as nodesets.

Path even-odd read at the window's mean
   The pad's crossings were first read at the mean of each window, but a 1010 stream whose even intervals are longer
   also has a higher mean, which took 1 ps off a synthetic 10 ps. Read at zero, a slow drift of the line's level
   between the two polarities' windows did not cancel (1.6 ps at tt). The crossings are now read halfway between the
   window's high and low levels.

Detector clocks taken from the session again
   With the switched-capacitor corrector the session ends codes 0 and 255 after 5 or 6 periods, and the register
   loads a code a period after its pins change, so the seven periods of clocks that the detector's filter steps take
   reached back into the code before. The detector found them unsettled and ran a 14.4 ns clock path of its own at
   each code: in ``signoff sim signoff/lane.toml lane --corner tt_1v20_25c`` (run p-lane-tt, schematic) those two
   runs took 34 of the model's 176 CPU s. Each of the two codes is now held a second time, at least four periods,
   and its clocks come from there, while its duty stays the first hold's. The same training alone on that run's
   netlist (run m-clocks-tt, schematic) took 145 CPU s: the session's start codes 4 s more, the detector 35 s less.
   The codes stayed 10 and 180, the model's eye 69.430 against 69.429 mV, the estimate 31.541 mV, training_failures
   0; the detector's first pole moved from 7.69 to 7.81 ns and its ripple from -0.181 to -0.180 mV, since its clocks
   now carry the session's 80 fF loads, and the duties of the codes after 255 by at most 0.002%.

Start-up delay through a stand-in line
   The model reads only the delay from en to bias_ok, for the sequencer's bias wait, yet its start-up ran the
   nearend bench's run through the 14 dB line, whose shortest T element holds the step below 1.22 ns for 2.5 us, or
   for 7 us where bias_ok never rises. The lane's start-up now stands the line in by its resistance and half its
   capacitance at each end, as the driver's settling runs do, at their 10 ns largest step; the nearend bench keeps
   the line for its own start-up, which holds bias_ok's rise and any later fall. Run alone on the netlist of
   ``signoff sim signoff/lane.toml lane --corner tt_1v20_25c`` (run p-lane-tt, schematic, headers of the other two
   locked corners written by hand), bias_ok rose 976.6, 1368.5 and 876.2 ns after en at tt, ss and ff against
   988.9, 1489.1 and 894.3 ns through the line, 2 to 8% early and at most a quarter of the 6.55 us time-out. The
   training on that run's parameters with the tt delay so changed gave the same codes (10 and 180), eye (69.429 mV),
   estimate (31.541 mV) and calibration time (4.646 us). The run took 5.0 CPU s against 12.2 in the lane bench at
   tt (run a-lane-tt), and with the planted replica fault, where bias_ok never rises, 6.7 CPU s against 23.5.

PRBS fit at a longer step
   The PRBS run gives the model only a gain and an offset, fitted over 70 UI of the far end behind the 14 dB line.
   Its deck from the training of ``signoff sim signoff/lane.toml lane --corner tt_1v20_25c`` (run m-clocks-tt,
   schematic) run again at a 20 ps largest step instead of 10 ps took 16 CPU s against 24, and gave 0.9108 and
   -4.158 mV against 0.9112 and -4.108 mV; training on each gave the same codes (10 and 180), an eye of 69.397
   against 69.429 mV and 0.8647 against 0.8638 UI, and an estimate of 31.524 against 31.541 mV. The PRBS run now
   takes 20 ps; the edge runs keep 10 ps, since the responses' timing sets the eye. Fewer PRBS bits were weighed
   too: fits over the first 60, 70, 80 and 90 of the same run's 100 bits moved the trained eye by -0.34, +0.02,
   +0.07 and -0.08 mV, the spread of the fit itself, for at most a fifth of the run, and were not taken.

Logic
-----

No reset without an edge on rst_n
   A Verilated model that starts with rst_n low and no clock never resets, so the no-clock case read DCC_RESULT as
   0 instead of 128. The logic is verilated with unique initial values, and the bench powers every flip-flop up at
   one and drops rst_n after a first evaluation, so each asynchronous reset must clear its flip-flops with no clock.

Registered code one cycle late
   The registered dcc_code lagged the loop's strobe by a cycle and shortened the settling wait. det_swap and
   det_strobe now leave through the same register stage, and det_out is read two clk312 periods after the strobe.

Icarus and a loop in always_comb
   Icarus warns that constant selects in always processes are not fully supported on the PRBS loop. The 16-step
   sequence is a function, and the next state is taken from the last seven bits of the word.

Lint on the midpoint sum
   verilator -Wall stopped on the unused bit 0 of the 9-bit sum of the two flip codes. An explicit 8-bit cast of
   the shifted sum keeps the carry, which is what the planted logic fault drops.

A late bias_ok after a time-out
   STATUS.bias_ok shows the replica live, so it rises when a late start-up arrives after bias_timeout. The sequencer
   leaves en high and waits for enable to be cleared, so a late bias_ok does not start a calibration.

Duty-cycle corrector
--------------------

Code register never loaded at ss
   The code register's clock came from a small inverter on the output buffer. At ss with a 42% input, ckp's 170 ps
   high phase became a 132 ps pulse on that clock that fell only to 0.22 V, so the register kept its power-up code
   and ckp stayed at 21.3% at every code. The register now takes ckn, the edge that the code does not move, and
   ckp carries a matching dummy load.

Gain far from linear
   A stage's delay goes as one over its current, and with a base of 400 units the gain fell 2.4 to 1 from code 0 to
   code 255. A base of 708 units brings it to 1.4 to 1, and a wider stage switch stops the top codes being limited
   by the switch at ss.

Centring moved between corners
   Falling-edge stages ramped by pmos against nmos code stages moved the mid-code duty by 6.5 points between ss and
   ff. Both edges are now delayed by nmos ramps, with the falling edge's stages at a fixed current near that of
   code 102, and the mid-code duty is 47.3% at ss and 49% at ff.

Narrow pulses lost in the chain
   With 130 ps ramps at ss, narrow input pulses collapsed inside the chain, and the output buffer's second stage did
   not reach the rail, losing 42 to 68 ps. The stage current was raised by 8/7, the chain has 12 stage pairs, and the
   buffer was resized.

Complement skew of the corrector
   ckn came through an inverter and ckp through a pass gate, with weak cross-coupling, and each stage after the
   split added its own difference between rise and fall, so ckn's high time was 18.6 ps longer than ckp's low time
   at ss. The detector balances the averages of ckp and ckn, so at its null both clocks sat near 48.8% duty and the
   2:1 output kept 16 to 19 ps of even-odd. Cross-coupled pairs at two thirds of the predriver drive and half of the
   output drive now make each edge of ckn with the opposite edge of ckp, and a 25.5 um output pmos puts their
   crossing at vdd/2, which leaves -0.85 to 0.66 ps. Pairs as strong as the forward stages left 4.6 ps at tt,
   because the crossing then follows the pair alone.

Step measured before it settled
   The bench measured each neighbour code 5 cycles after the code changed. At the mid-scale carry all eight bits
   switch at once, and the charge they move between vbnv and dump dipped even-odd by 11 ps, which vbnv recovered
   with a time constant of about 3.2 ns at ss. The step therefore read 7.0 ps with the duty falling, although
   settled it was under 2 ps. Narrow switches and a base current without a switch cut vbnv's junctions, the dip
   fell to 5.1 ps and the time constant to about 1.1 ns, and the bench waits 10 cycles after a step of one code and
   12 after a larger one.

Register drivers and the carry glitch
   Slowing the rising edge of the register outputs, so that the next switch turns on before the last turns off,
   made the dip at the carry 55 ps. Outputs three times stronger turned it into a 20 ps rise. Neither was kept.

Span at ff
   The span at ff reached only 41%. The complement pairs raised the duty at ff by about half a point, and the
   fixed-edge current went from 810 to 804 units, so code 255 with a 40% input gives 50.7% and code 0 with a 60%
   input gives 49.4%.

Corrector locks when cold
   At ss_1v14_m40c the code spans 30 to 70% at 50% input, and at 58% input code 255 asks for a low time that the
   chain no longer passes, so ckp stays high. ckn then stays low, the code register loses its clock and the code
   cannot leave 255 (signoff/pending).

Narrow span when fast and hot
   At the crossed corner ff_1v14_125c the current-starved stages are at their fastest, and codes 0 to 255 move a 45%
   input only from 37.0 to 52.1%, so code 255 leaves a 42% input at 49.1%. A base current of fewer units or more
   stage pairs would widen the range there but also at ss_1v14_m40c, where it is already too wide. Not mended yet
   (signoff/pending).

Switched-capacitor corrector, not taken into the lane
   A corrector without a shared bias node was designed beside the lane: eight stages that each delay one edge on a
   ramp discharged through an rppd resistor into binary-weighted 2.2 fF mim units, switched on the ground side, with
   the odd stages holding the same units fixed at code 128 and eight flip-flops reset to 128 with rst. It has 354
   transistors against 476, no stopped clock or lost edge at nine corners, and ckp and clk312 run again within
   3.2 ns of rst after a power-up at code 255 with a 58% input. It misses its step at the slow corners, 12.96 ps
   at the carry from 63 to 64 at ss_1v14_125c and ss_1v14_m40c and not monotonic there, because bit 6's units sit on
   one stage and bits 0 to 5 on another whose gains differ by about a tenth, and code 255 gives only 49.45% at a 42%
   input at ss_1v14_125c_bcs. A unit whose switch turns on kicks the ramp from its floating lower plate and moves
   the edges by up to 100 ps for two periods at ss, so four periods of settling were not shown. The lane keeps the
   current-starved corrector until these are mended (signoff/pending). The runs were ``signoff sim`` of the
   corrector bench at tt_1v20_25c, ss_1v14_125c, ss_1v14_m40c and ff_1v26_125c on the schematic of that design,
   which the repository does not hold in its working tree.

Nor chain stuck high
   In the first switched-capacitor chain each stage's fast edge was two gates shorter than its slow edge, so every
   loaded stage narrowed a phase by about 100 ps and ckp stuck high at ss_1v14_125c. Two more inverters on the
   fast edge balance it, and spacing the loaded stages apart kept ckp's low phase inside the chain above 79 ps.

Spreading each bit over the stages
   Every bit spread over the four code stages made the carries smooth but left the range above code 128 at two
   thirds of that below it, and half of each bit on the odd stages gave a symmetric range and a 2.18 ps step at
   ss_1v14_m40c but bits 0 to 2 out of order and a span of 44 to 56% at ff hot. The second is the nearer to a
   working corrector.

Carry placed within each stage
   A third switched-capacitor corrector, also held only in the repository's history (merge commit bf8b84c), moves
   exactly one unit on one stage at every code step. Bits 3 to 7 are binary
   banks on every stage and bits 0 to 2 a thermometer of one unit on each of stages 1 to 7, with odd stages adding
   units while a bit is set and even ones while it is clear, so every stage's load is a monotonic function of the
   code and all stages carry the same load at code 128. The ramp resistor is rppd in series with rsil, whose
   temperature slope holds the ramp's resistance within 3% from -40 to 125 C. In the corrector bench at tt
   (``signoff sim benches/design.toml corrector --corner tt_1v20_25c``, schematic) the span is 40 to 60%, the
   largest step 2.10 ps at the carry into bit 7 and 1.23 to 1.69 ps elsewhere, monotonic, and a code settles 4 to 6
   periods after the register loads it, measured over 12 periods a code. In the duty bench at tt its three runs took
   416 to 454 CPU s with even-odd 0.39, 0.19 and 0.68 ps at 42, 45 and 58%. Its short mode squares 42 to 58% and
   recovers from the power-up at eight of nine corners each, the crossed ones among them, but at the locked corner
   ss_1v14_125c ckp stops at 58% input and code 255, because the last odd stage's output phase narrows to 94 ps
   and stage 8 cannot follow it, and at ff_1v26_m40c code 255 gives 49.65% at 42% and code 0 50.24% at 58%,
   because rsil lowers the ramp's resistance there. Four variants of the stage loads and the nand's input
   stopped as well, and a delayed fast edge that kept ckp running cut code 255 to 62% at 50% input. The likely mend
   is a fast-edge delay of about half a light stage's ramp delay, with less rsil and about 5% more gain. With
   these two misses at locked corners the lane keeps the current-starved corrector.

What stops the clock in the chain
   Internal nodes of the carry-placed corrector at ss_1v14_125c, 58% input and code 255 showed the pulse lost at
   the last stage: the node before stage 8 carried a high phase of 94 ps that reached only 1.10 V, and stage 8's
   output dipped only to 0.91 V, so ckp stayed high and ckn, which clocks the register, stayed low. Inside the
   chain a phase loses each stage's slow-less-fast delay where a stage delays its end and gains it where a stage
   delays its start, and a stage drops a phase shorter than its own slow delay. In the order 1 to 8 the last stage
   was a light one at code 255, so ckp ran only while its low phase, 208 ps there, exceeded that stage's slow
   delay of 211 to 228 ps. That is why changing the base load alone or giving the nand its own inverter did not
   help. A stronger nand pmos only moved the narrowing into the stage before, faster stages ran at ss_1v14_125c
   but left the span at ff_1v26_m40c short (49.66 and 50.49%), and more gain on them stopped ckp again (each with
   ``build/quick.py``, a probe script outside the repository, on the bench's own deck, schematic).

Chain ordered so that no inner phase narrows
   A fourth switched-capacitor corrector, held only in the repository's history (merge commit 8dde89e, reverted
   by the commit after it), mends the stop. With an inverter in front of the chain and the stages in the order 2,
   1, 4, 3, 6, 5, 8, 7, the last stage is a loaded one at code 255, where ckp's low phase is narrowest, so no inner phase there is narrower than ckp's. The
   unit placement, the decoder and the register are unchanged, for two more transistors. The other end code then
   carries the narrow inner phase, ckp's high phase less stage 7's delay at code 0 and 42% input, and cutting stage
   7's base load from 8 to 2 units both shortens that delay and brings ckp from 0.7% above the input duty at code
   128 back to it. Most of the ramp's resistance moved from rsil into rppd, whose corners are narrower and flatter
   with temperature, so the cold fast corner gained the gain its span needed. In the bench's short mode at the
   nine corners (``signoff sim`` of ``python3 benches/corrector.py --ends`` on that design, schematic) code 255
   takes a 42% input to 50.82 to 58.97% and code 0 a 58% input to 40.99 to 49.39%, the least spare 0.61% at
   ff_1v26_125c, ckp runs in every end case, and the power-up case recovers everywhere, 2.68 to 3.53 ns from rst's
   fall to clk312's first edge. The largest step is 2.62 ps at ss_1v14_125c and 2.81 ps at
   ss_1v14_m40c, over the plan's 2.5 ps, because the fast corners' span needs the gain and a unit on a light stage
   now moves ckp more than one on a loaded stage. A probe period costs 5% more CPU than the
   carry-placed design's at tt and 25% more at ss_1v14_125c, for the same time points.

Settle figure and the divider's wobble
   The corrector bench's settle figure reads 11 periods with this corrector at every corner that ran it, against 4
   to 6 for the carry-placed design. The per-period means show a step of one code within about 1 mV by its third
   or fourth period at tt, and then a wobble with a period of four cycles of ckp, the divider's, of 0.33 to 0.45
   mV peak to peak, over the bench's 0.25 mV. The carry-placed design shows the same wobble at about 0.25 mV. Why it
   is larger now was not traced.

Irregular duty at a code reached from below
   In the clean-clone CI run of commit 265a692, which held the fourth corrector, the duty bench at ff_1v26_m40c and
   45% input stopped at code 204, reached from code 200, because its clocks did not settle within 30 periods, and
   the lane bench's corrector session there stopped at code 202 within 40. The session alone at that corner
   (schematic, a script outside the benches) reproduced it: reached through codes 0, 128, 192, 224, 208 and 200, code
   204's mean ckp less ckn moved irregularly between 1.2 and 3.3 mV from period to period for 24 periods, while
   the same code reached from 208 settled at 2.68 mV within 0.01 mV. A circuit whose duty at one code depends on
   the path to it holds state that the code does not set. The likely holder is an open unit's lower plate, which
   floats on its switch's junction and follows the ramp below ground, but no run has shown it. The lane keeps the
   current-starved corrector then; the plates were held next (Open plates held by a least pmos).

Open plates held by a least pmos
   The fourth switched-capacitor corrector's duty at a code depended on the codes before it (above). A probe of the
   session at ff_1v26_m40c (schematic, a script outside the benches) showed the cause: a unit that opened while its
   ramp was high kept its charge on its lower plate, which the ramp then pumped to -0.66 V, where the switch conducts
   backwards, and which crept back over hundreds of periods. Each switched unit now has the kit's least pmos,
   0.15/0.13 um, from the ramp to its lower plate, gated with the unit's switch, so an open plate follows the ramp
   and is cleared at each ramp's top. The pmos cut a unit's step by about a tenth, so the rppd of each stage's ramp
   went from 2.9 to 3.5 um to keep the fast hot corner's span. Code 204 at ff_1v26_m40c and 45% input, reached from
   200 and from 208 with each code held 9 periods, reads 4.113 and 4.228 mV of mean ckp less ckn, 0.115 mV apart, at
   the session's 10 ps step (``signoff sim signoff/lane.toml corrector_path``, run s-path, schematic), and 3.88 mV
   both ways at a 4 ps step, so what is left is the step's. With it the corrector went into the lane with its reset
   to code 128, and its short mode meets the crossed rows (README).

Settle count for the fixed holds
   The benches now hold each code a fixed count of periods instead of waiting for two periods to agree. The corrector
   bench's glitch run at ss_1v14_125c and ss_1v14_m40c (schematic, the plate mend in) put the mean of ckp less ckn
   over a divider cycle within 0.25 mV of its settled value 8 periods after the pins change for steps of one code,
   the carry from 127 to 128 among them, and from 0 to 128, and 9 periods for jumps between the end codes and
   mid-scale. The duty bench's search and the link model's corrector session hold 9 and read the last whole
   divider cycle, which takes out the divider's four-period wobble. After the register's clock change below, the
   full-range jump from 255 to 0 took 10 periods at ss_1v14_125c and every other step at most 9 (``signoff sim
   benches/design.toml corrector``, run s-corr2, schematic); neither bench takes that jump, since the session
   reaches code 0 from 128 and holds codes 0 and 255 a second time for the detector's clocks, so the hold stays 9.

Register stuck at code 0 at the narrowest high phase
   The corrector bench at ss_1v14_125c (``signoff sim benches/design.toml corrector``, run s-corr, schematic) read
   16.4% at both code 0 and code 128 with a 42% input: after code 0, whose ckp high phase there is 131 ps, the
   register never loaded code 128. The flops took a local clock of two inverters from ckn, so a master was open only
   while the first inverter's output was high and the second's low, a window that a 131 ps phase at ss closed
   before the master flipped (its node rose to 0.49 V and fell back). Held at code 0 the lane's logic could never
   leave it, a stuck code inside the specified range. The flops' pass gates now take ckp and ckn themselves, 1.35 um
   of gate each a flop on both, and the local clock and ckp's dummy are gone. The same deck with that change loaded
   code 128 in the next period (334 ps high), and the full bench then read 41.71% at code 128 and 42% input at
   ss_1v14_125c (run s-corr2) and 41.88% at ss_1v14_m40c (``signoff sim benches/crossed.toml corrector``, run
   s-corr-x), both schematic.

Divider stopped at code 0
   The flops' clock change above did not cover the divider. With a 42% input at ss_1v14_125c code 0 still gave a
   ckp high phase of 132 ps with a 1.10 V peak, the divider's slave latches, open only in that phase, stopped
   counting, and c312p, on which the logic writes every code, stopped with them: one gap of c312p in the code 0 case
   (``signoff sim signoff/lane.toml corrector_code0 --corner ss_1v14_125c``, schematic, commit 8bce0a7), and code
   255 loaded after it only because the bench drives the pins itself. The chain's gain follows its ramps' RC and its
   gates' speed, both slowest there: from code 128 to code 0 at 50% input ckp's high phase falls by 138 ps at
   ss_1v14_125c and by 71 ps at ff_1v26_m40c, and ff_1v26_m40c needs all of its range to square 58%. Below about 45%
   the inner phases shrink faster than the code alone explains: at 42% e8's high phase is 111 ps, and at 41% its 97
   ps no longer passes stage 7 (probe decks of the clock path outside the benches, schematic).

   Left out after probe runs at ss_1v14_125c (schematic): a floor inside every stage, holding z or x through a
   one-shot from z, in three sizings each, which set every stage's phase to 250 to 375 ps at every code because the
   one-shot's own gates are that slow there; a nand output stage in every stage with its second input tied high,
   which alone stopped ckp at code 0 and 42%; and a one-shot latched in a nand pair on q0, which either never set or
   held ckp high for 430 to 640 ps.

   The inverter after the chain became the nand of e7 and a one-shot from e7's fall (doc/corrector.rst, High-phase
   extender). With its nand stack at 4 um every duty fell by 1% at ss_1v14_125c, so the stack is 3.6 um; with the
   one-shot's nand at 1 um code 0 at 50% input gained 10 ps there, so it is 0.7 um. Code 0 at 42% then gives 203 ps
   and the code 0 case reads no gap, 25.31% at code 0 and 58.48% at code 255 (``signoff sim signoff/lane.toml
   corrector_code0``, schematic, commit 7a9de27); it reads no gap at tt_1v20_25c, ff_1v26_m40c and five crossings as
   well (doc/corrector.rst). The one-shot also lengthens phases a little longer than itself: code 0 at 50% input
   gains 1 ps of high phase at ss_1v14_125c and 2 ps at ss_1v14_m40c, and the steps from code 0 to 8 there are 6 to
   8% smaller, so the largest step at ss_1v14_125c, at codes 0 to 1, reads 2.44 ps where the inverter gave 2.69 ps
   (the step sweep of the corrector bench run on both netlists, schematic). The margin left is the chain's own: the
   divider runs at a 41.5% input at ss_1v14_125c and code 0 and stops at 41%.

Duty detector
-------------

Latch hysteresis
   A strobed latch feeding a NAND set-reset pair showed 7 mV of hysteresis, because a NAND's input capacitance
   follows its stored state. Inverters followed by a NOR pair removed it.

Slow filter
   The first filter (30 kohm and 0.4 pF, then 120 kohm and 0.1 pF) settled with a 29 ns tail instead of 18 ns,
   because of the preamplifier's gate and the loading between the stages. 20 kohm and 0.6 pF, then 100 kohm and
   75 fF, give about 10 and 18 ns and settle to 1 mV in about 140 ns.

Kickback
   The latch's kickback puts 8 mV on the comparator input for about 0.3 ns after each decision. The ripple is
   therefore read at the strobe instant, where about 0.15 mV remains.

Kickback through the preamplifier
   The ripple at the strobe phase was 0.50 to 0.57 mV at the slow corners. At the ends of the corrector's range the
   averaged difference is 0.15 to 0.5 V, so the preamplifier's pair is fully steered and its conducting device sits
   in triode with its drain near 0.28 V. The latch's kick on prep and prem then reached inp and inn through the
   pair's gate-drain capacitance, and the charge had not left by the next strobe. A cascode pair with its gates at
   vdd now holds the pair's drains, with 15 kohm loads so that the pair keeps 0.1 to 0.2 V across it with the whole
   tail current on one side. The ripple is now 0.11 to 0.27 mV and no longer follows the decision.

Replay of a clock that was still settling
   The clock path's code flops start from whatever state the operating point gives them, so a code may load only at
   the first edges, and at ss the corrector then settles over about 20 periods. At the end of the 14.4 ns run the
   rising edge of ckp still moved 5 to 10 ps a period. The bench cut each replayed period at that crossing, so the
   period ended just after the next rising edge and its wrap read as a falling edge, and the replayed ckp at code
   255 had a duty near 15% instead of 58%. Periods now start a quarter period before the crossing, and a clock run
   whose last five rising edges still drift by more than 2 ps is run again at twice the length.

Swap switch lag at ss and -40 C
   At ss_1v14_m40c the comparator flipped at +0.53 mV of averaged difference in both orders of the swap. This was
   lag, not offset. The minimum-size swap switches barely conduct at the 0.57 V common mode there, and inp and inn
   trailed avgp and avgn by about 0.3 mV on the 40 mV/us offset ramp. Switches of 1 um (nmos) and 2 um (pmos) bring
   the flip to 0.09 mV.

Detector replay stopped on a clock edge
   In the clean-clone CI run of commit 24dbb4c the lane bench at ss_1v14_125c stopped in the link model's detector
   filter step down: ngspice gave a time step too small on ckp at 10.44 ns with a 0.2 ns largest step, where the
   trapezoid sources built from the corrector session's code 0 clocks put a falling edge of ckp and a rising edge of
   ckn within a rounding of each other. The same deck ran at 0.1 ns, with ``.option method=gear`` and with trtol=1
   (schematic, the deck run again by hand). The replay now runs again at 0.1 ns when ngspice stops so, and the bench
   says so on stderr; the lane at ss_1v14_125c then ran through with the same eye of 50.36 mV (``signoff sim
   signoff/lane.toml lane --corner ss_1v14_125c``, run s-lane-ss, schematic).

Duty bench
----------

Slow clock replay
   Replaying the clock as a PWL with 2 ps points took 8 CPU minutes for 300 ns because of its breakpoints. Pulse
   sources at the measured crossings, with the filter preset to the first code's averages, take about 17 s.

Time step of the clock path
   At a 100 ps maximum step, ckp's high time came out up to 18 ps off and moved by 15 ps from period to period, all
   numerical. The clock path runs at a 10 ps step. The offset ramps use trapezoidal integration at 0.1 ns, because a
   0.2 ns step moved the flip by 0.2 mV and gear integration by 1.1 mV.

Error of the 10 ps step
   The 10 ps step was first said to hold ckp's high time within 0.3 ps, but in a 20 ns run of the clock path's
   circuit at tt, 45% input and code 128 (schematic, not repeated by a bench) the high time of periods 9 to 21 was
   1.47 ps shorter than at 5 ps. The whole bench was then run with the clock path at 5 ps (``signoff sim
   signoff/lane.toml duty --corner CORNER --at duty=D --samples 0``, schematic): the applied codes went from 161, 201
   and 22 to 160, 200 and 24 at tt and 45%, ss and 42% and ff and 58%, and the even-odd from 0.86, 0.89 and 1.12 ps
   to 0.08, 1.75 and 0.51 ps, for 29 to 42% more CPU. At 2.5 ps, tt and 45% gave code 160 again and 0.03 ps, and the
   duties of the codes searched lay within 0.02% of those at 5 ps at tt and ss, against up to 0.14% at 10 ps (the run
   at ss passed the bench's 20 minutes before its even-odd). The bench keeps 10 ps, whose even-odd lies within 0.9 ps
   of the 5 ps figure, a tenth of the 10 ps limit, and README gives the error beside the figures.

Offset ramp stopped at a strobe
   A slow offset ramp whose flip lands on a strobe leaves the latch resolving a near-zero input, and ngspice stopped
   with a time step too small on ckp: at ff in the detector bench at a 0.1 ns step, and at tt in the duty bench 471.5
   ns into the ramp with swap low at 0.05 ns. The detector bench runs at 0.05 ns. The duty bench clears the failure
   and runs the ramp again shifted by a third of its rise per strobe, at most three times, and at tt the shifted
   ramp passed 0.17 mV from the other order's flip, within the 0.26 mV of one strobe.

Detector and pad replays in every run
   The two offset ramps and the two pad replays took about 160 of a run's 490 CPU s at tt. The ramps now cover the
   same 40 mV in 0.25 us, 0.5 mV a strobe, and hold their end for 40 ns while the averages, 25 to 32 ns behind,
   reach it. In runs of the duty program before and after at tt and 45%, ss and 42% and in mismatch sample 6
   (schematic), the flips moved by 0.08 mV, 0.34 mV and at most 0.17 mV, and every code that the search strobed and
   applied stayed the same. The second pad replay starts its operating point from
   the first one's solution as node sets, in 6 iterations instead of about 1,400. Together these save about 30 CPU
   s a run. A filter step cut to 240 ns moved the settling figure by a strobe at tt and ss and was not kept.

One polarity read the data path as even-odd
   With the even input high, every even UI of main starts with a rising edge, so main's rise-fall delay difference
   and any complement skew read as even-odd: at tt and code 161, -3.7 ps for 1010 and 6.0 ps for 0101. The bench
   now swaps the static inputs halfway and gives the mean of the two stretches, 1.1 ps.

Early end on the onset of a code's response
   The detector's response to a new code is S-shaped, and two shrinking steps of its onset ended code 168 at ss at
   7.5 mV where it settles at 1.6 mV. An early end now needs three steps of one sign, each no larger than the one
   before.

Operating point of the clock path
   KLU finds it in 629 iterations instead of 2053 and runs the transient 9% faster, with ckp's crossings within 0.5
   ps. The first code holds four periods, since it starts from its own operating point and only shapes the filter
   step.

Near-end pad against the 2:1
   In one circuit with the driver, pads and the 14 dB line, the pad's mean even-odd read 2.8 ps below main's at tt
   and 3.2 ps below at ss. That circuit cost 4.7 to 6.6 CPU s a simulated ns against 3.5 for the clock path alone,
   and its operating point failed at ff under both solvers. Read again by level on that run's waveforms at tt (code
   161), the pad's mean is 1.05 ps against main's 1.49 ps. The main-to-pad delay is 478 ps, more than a unit
   interval, so classing a pad interval by the clock's last crossing puts it in the wrong half and flips its sign.
   ngspice reseeds its mismatch draws at every circuit load: in one mismatch sample, ckp's high time at code 81 was
   398.519 ps in the clock path's circuit and 398.511 ps in the circuit with the pads.

Pad replay drift
   The duty bench now replays main and post, folded into one period from each stretch, into a batch deck of the
   driver, the line and the far end. Started from opposite static levels, the replica's slow loops and the line's
   low-frequency response drifted in opposite directions in the two polarities, and their mean moved from 0.3 to
   1.1 ps over the first 15 ns at tt; a replay past the line's 15.7 ns round trip cost 122 to 137 CPU s. Started from
   the same level, the drift cancels in the mean, which stays within 0.02 ps of 1.03 ps from the first period on.
   Both polarities now start from the middle of a high interval of main, skip one period and measure four.

Pad replay cost
   Main and post thinned apart put pairs of source corners a few picoseconds apart, each cutting ngspice's time
   step. Thinned at shared times to 1 mV, the pad part costs 32 to 40 CPU s a run at the three corners. At 3 mV a
   single polarity moved by 0.28 ps.
   KLU, which the clock path's circuit uses, found no operating point for the pad deck at tt and ff, so the deck
   runs in its own ngspice process with the default solver.

Stopped pad replay
   In mismatch sample 6 at tt the replay stopped with a time step too small at 1.99 ns, at a source corner in the
   middle of an edge. A replay that stops runs once more at half the time steps, which passed in 22 CPU s.

Pad duty distortion
   At ss the pad's high intervals are about 26 ps shorter than its low ones in each polarity (385.9 against 411.6
   ps), 6 ps at tt and -8 ps at ff. It cancels in the even-odd, the mean of both polarities, but costs eye width at
   the near end.

Detector runs longer than their figures need
   The offset ramps ran their whole 290 ns though only the first flip of det_out is read, and the filter steps ran
   300 ns whatever their settling. The ramps now end one strobe period after that flip (150 to 160 ns at the three
   corners), and a filter step ends once its last two runs of ten strobes lie within the 1 mV band of the final
   value, their means differ by less than 50 uV, and no strobe lies nearer the band's edge than that difference,
   with 300 ns still the longest. Without that last condition one strobe microvolts from the band's edge changed
   side and the settling at tt went from 125.4 to 122.2 ns. In ``signoff sim signoff/lane.toml duty --corner CORNER
   --at duty=D --samples 0`` runs before and after (schematic) the detector's CPU fell from 81 to 67 s at tt and
   45%, from 75 to 70 s at ss and 42% and from 106 to 59 s at ff and 58%, with the applied codes, the even-odd and
   the detector's figures the same but for the ripple at ff, 0.7 uV larger.

Pauses that moved the detector's figures
   ``stop when time > t`` sets a breakpoint at t, after which the steps start small again, so a paused filter step
   differed from a whole one by up to 17 uV at the strobes. The detector's runs pause after a count of time points
   (``stop after n``), which left every point as in the run without pauses. ``delete all`` also drops the save
   entries, so the clock path's ``save`` had been ignored and every vector kept: the saves now follow it, which cut
   memory (80 against 91 MB in a 4 ns run) but not CPU time.

Even-odd on a code that ended early
   A code of the search that ends clear of both thresholds is still moving. Were the search to apply such a code (a
   saturated search), the even-odd settled it with the early end allowed, and would have read clocks still moving.
   It now waits for the code to settle in full. No run so far applied such a code.

libngspice
   The shared library reads no .spiceinit, so the run's own is sent line by line. setcirc counts from the circuit
   loaded last, and a paused transient is lost once another circuit is loaded, so the detector's characterisation
   runs in forked copies of the session.

Pad run as one circuit
   The design review asks that the duty bench's pad run, a replay of main and post from ideal sources into the
   selects and the driver, become one circuit from the clock input to the far end where the lane's own pad
   even-odd differs from it by more than 1 ps, and the lane read 2.95 ps at tt at a 5 ps step against the replay's
   0.65 ps. The pad run is now one circuit: the path's clock input, clocking, detector and both 2:1 stages with
   the whole driver at select code 0, the 14 dB line and the far end, at the search's applied code, started from its
   operating point with the driver's nodes from the driver settled from en low. At the current-starved corrector's
   applied codes it read 0.57 ps more than the replay at tt, 0.10 ps less at ss and 0.89 ps more at ff at 45%
   input (``signoff sim signoff/lane.toml duty --corner CORNER --at duty=0.45 --samples 0``, schematic), so the
   replay was not what set the lane's figure apart, and no run has traced what did. It costs about 105 CPU s more
   a run than the replay at tt and ss and 230 s more at ff, where its time steps are smallest.

Operating point of the pad circuit
   KLU refused the pad circuit's node sets, so it runs on ngspice's default solver. From the operating point the
   corrector's code register sat at zero whatever its node sets, because gmin stepping ran and its master latches
   hold while ckn is high, and the clocks then settled for ten periods from code 0. An initial condition on each
   master latch now loads the code. In a tt mismatch sample of the clean-clone CI run of commit 265a692 the
   operating point cleared the replica's dwell, whose charge is state that an operating point cannot know, and
   bias_ok stayed low through the run, so the dwell now starts where the settled driver left it. The pad lags main by more
   than a unit interval, 470 ps at tt and 680 ps at ss, so the lag is measured from the stream's first crossings.
   Four periods a polarity give main too few crossings for four even and four odd unit intervals, so each polarity
   takes five.

Step error in the pad circuit
   At tt and the current-starved corrector's applied code the pad circuit read 3.96, 1.22 and -0.18 ps of even-odd
   at 20, 10 and 5 ps largest steps, with the corrector's mean ckp less ckn at -14, -3 and +1 mV, so at 10 ps the
   figure carries about 1.4 ps of numerical error that follows ckp's high time. The search's own path circuit at
   10 ps has an error of the same kind. The bench keeps 10 ps in both, as a 5 ps step would take about 30 to 40%
   more CPU, and README gives the error beside the figure.

Fixed holds and the shortened pad circuit
   The search holds each code 9 periods, and a code whose reading after 7 lies clear of both comparator thresholds
   by 8% of its step plus 1 mV ends there. The pad circuit starts from the operating point with every node where a
   settled run of the same circuit left it, the replica's dwell as an initial condition, and its first stretch
   starts five periods after the clock input, where it started 9.6 ns in before. At tt and 45% input, the applied
   code 180 in both, a build with twelve periods before the first stretch (a copy outside the repository, run
   long-pad, schematic) read 0.657 ps of even-odd at the pad, main's 1.511 ps and a high less low unit interval of
   6.87 ps, against 0.082, 1.880 and 6.55 ps with five periods (``signoff sim signoff/lane.toml duty --corner
   tt_1v20_25c --samples 0``, run s-duty-tt, schematic), 236 against 212 CPU s. The shortening therefore moves the
   even-odd by about 0.6 ps, under the 10 ps step's own error of about 1.4 ps (Step error in the pad circuit).
   Samples 2 and 9 of the tt mismatch runs, which gave no figure before, start from their own settled runs and
   read 0.47 and 1.04 ps (clean-clone CI run of commit 7b8cbf7, schematic).

Sign-off time
-------------

Where a bench's CPU goes
   A 20 ns transient of the duty bench's clock-path circuit (809 PSP transistors and 8 rppd resistors) at tt, 45%
   input and code 128 took 75 CPU s: 2333 time points, 9090 Newton iterations. In a 5 ns run 92% of the analysis time
   went in loading the devices, about 10 us for each transistor in each iteration. perf on a 3 ns run of the same
   circuit put 57% of the samples in the kit's PSP 103 model and 15% in the maths library that it calls, and 17% in
   ngspice itself. The solver's options change little, because each point takes about 3.9 iterations whatever they
   are: gear integration took 9484 iterations, vntol of 1e-5 with abstol of 1e-10 took 9056, and reltol of 2e-3 took
   8803. A 20 ps largest step took 18% less CPU but moved ckp's high time by 1.9 ps against the 10 ps step, and trtol
   of 1 took 60% more CPU. Eight such runs side by side took 86 to 96 CPU s each, against 77 s alone. A bench
   therefore costs its transistors times the periods that it simulates, and only fewer of either cuts it (schematic,
   short transients outside the benches, not repeated by a bench).

Transistors of the clock path
   Of the duty path's 809 transistors the corrector holds 476: 208 in its eight code flip-flops and 192 in its delay
   chain. Replacing each flip-flop by two inverters, 160 transistors fewer, took only a tenth off the 20 ns run above
   (68 against 77 CPU s; schematic, not repeated by a bench).

Periods that a code takes
   In the duty bench's search, in the ``signoff sim`` runs at 5 and 10 ps above (schematic), a code takes 4 to 13
   periods, 8 to 13 where it lies near 50%. The register loads a new code a period after it changes, the mean of ckp
   less ckn first moves two to three periods after the change, and it then settles with vbnv's time constant. Driven
   with a small-signal current at tt and code 128 (schematic, clock held low, not repeated by a bench), vbnv shows
   950 ohm and a pole at 204 MHz, so 820 fF and 0.78 ns. No one part of that capacitance dominates: the pole rose to
   285 MHz with the base current sources at half their width and length, to 260 MHz without the switch dummies, to
   253 MHz without the switches and to 299 MHz with one unit in each stage's current source instead of eight. Two
   periods within 0.25 mV, 0.05% of the largest steps, then come about six time constants later.

What 30 minutes of CI would take
   The bench runs of the CI run on commit 88e5a32 took about 342 CPU minutes, 47 minutes on the 8 cores, where a CI
   of 30 minutes leaves about 200. The duty bench's 19 runs took 169 of them, and its clock path about three quarters
   of each of the ``signoff sim`` runs at 10 ps above. In ``signoff sim signoff/lane.toml model --corner
   tt_1v20_25c`` (schematic, beside a lane run) the model bench's 914 s, elapsed and within 2% of its CPU time, went
   425 to the corrector's session (nine codes, 85 periods at a 6 ps step), 117 to the PRBS fit, 112 to the edges
   through both lines, 101 to the path after the 2:1, 98 to the detector's filter steps and ramps and 53 to the
   start-up. In ``signoff sim signoff/lane.toml lane --corner tt_1v20_25c`` beside it (schematic) the lane's own
   block simulations took 14.3 minutes and the transistor lane 11.6. The cuts left on the benches' side that were
   weighed each come to a few percent of a run: changing a code just before the register loads it instead of just
   after would save about half a period a code, and a lighter register a tenth of each period. Searching on the
   corrector alone with its loads as capacitors would save about a sixth of a duty run by estimate, but would no
   longer search on the circuit that the even-odd is read from. A corrector with fewer transistors that settles in a
   few periods would shorten the duty, model and lane benches together.

Fast settling without cheaper periods
   The third switched-capacitor corrector (Duty-cycle corrector, Carry placed within each stage) held a search code
   5 to 8 periods in the duty bench, against 7 to 13 for the lane's corrector, but a period of the clock-path circuit
   took about 4 CPU s with it against about 3, so its three runs at tt, side by side with other runs, took 416 to 454
   CPU s against 487 to 533 for the lane's corrector in the CI run of commit 8f073f3 (``signoff sim
   signoff/lane.toml duty --corner tt_1v20_25c --samples 0``, schematic). The faster settling alone therefore saves
   about a tenth of a duty run, not the half that the settling counts suggest.

The redesigned driver in the sign-off's time
   The clean-clone CI run of commit f6c6487 took 415.4 CPU minutes against 345.9 for commit 8f073f3. In the same
   runs the duty bench's clock path, which did not change, took 406, 476 and 398 CPU s at tt, ss and ff at 45% input
   against 342, 403 and 354, so about 12 to 19% of the rise is the machine's speed in that run. The rest is the
   redesigned driver: every deck that holds it starts from a settling run from en low of about 20 CPU s, and the
   model's block simulations in the lane bench took 941 to 1040 CPU s a corner against 831 to 892.


Levels and crossings of the nearend bench at their own steps
   The nearend bench ran its code sweep, prbs and 1010 run in one transient at a 20 ps largest step. In ``signoff
   sim signoff/lane.toml nearend --corner tt_1v20_25c --samples 0`` with that transient at 10, 40 and 80 ps
   (schematic) the de-emphasis moved by at most 0.03 dB and the common mode by 0.1 mV, and the transient's CPU time
   stopped falling at 40 ps, where the sources' breakpoints set the steps. The pulse-width distortion of the 1010
   run moved from -0.2 ps at 10 ps to 1.5 ps at 20 ps and 3.6 ps at 40 ps. The sweep and prbs therefore run at
   40 ps, and the 1010 run, from the settled state on its own, at 10 ps, where it reads -1.65 ps against -1.68 ps
   at 5 ps. It reads 1.4 ps below the 1010 run that followed the prbs, whose 110 ns of data had moved the levels.
   The two transients took 104 and 35 s at tt against 231 s for the one before in the clean-clone CI run of commit
   f6c6487 (elapsed, single-threaded runs), and at ff_1v14_125c the
   distortion reads 11.3 ps against 13.5 ps at the 20 ps step.

The corrector session at the duty bench's step
   The link model's corrector session, which gives the lane bench's model the duty at each code that its search
   asks for, ran at a 6 ps largest step while the duty bench's search runs at 10 ps. The session alone at tt and 45%
   input, over the eleven codes of the lane's session in the clean-clone CI run of commit f6c6487 (255 down to 159,
   each held until settled; schematic, a script outside the benches), read 0.11 to 0.20% lower at 10 ps than at
   6 ps, near the duty bench's error of up to 0.14% against 5 ps (Error of the 10 ps step), and code 161 read
   49.88% as in the duty bench's search at that corner. It took 268 CPU s against 403 s, so the session now runs at
   10 ps.

The sign-off's time with the one pad circuit
   The clean-clone CI run of commit 3f3b87a took 343.8 CPU minutes and 49.8 minutes against 415.4 and 64.7 for
   commit f6c6487. Its duty runs took 8.4 to 14.0 minutes each, 199 in all, its lane runs 21.4 to 25.4, its nearend
   runs 2.6 to 3.5 and its serialiser runs 2.3 to 2.7 (elapsed, single-threaded runs). The nearend bench's two
   transients and the corrector session's larger step cut their runs, and the duty bench's pad circuit costs 100
   to 230 CPU s a run more than the replay. The run with the fourth switched-capacitor corrector, commit 265a692,
   took 285.1 CPU minutes, but its lane and duty runs at ff_1v26_m40c stopped early, so it does not show that
   corrector's full cost.


Planted select fault that stopped the nearend bench
   With the re-sized select the planted fault that feeds the post-cursor nand from post gave a transition amplitude
   of -0.57 mV at code 15 at ss_1v14_125c, and the nearend bench stopped on it, so the de-emphasis row had no value
   and the fault counted as not caught (clean-clone CI run of commit 265a692). A code whose amplitudes are not both
   positive has no de-emphasis, so the range now stops before it and the step is printed as not measured; in the
   CI run of commit 3f3b87a the fault fails deemphasis_range and is caught.

KLU in the nearend deck
   ``.option klu`` in the nearend deck, tried for its speed, stopped the operating point with "out of memory" at tt
   (``signoff sim signoff/lane.toml nearend``, schematic), so the driver decks keep ngspice's default solver.

The sign-off on two cores
   The clean-clone CI run of commit 7b8cbf7, with the switched-capacitor corrector, the fixed holds and the model's
   cuts, took 151.6 CPU minutes and 23.9 minutes on 8 cores, against 363.0 for commit c9ea864, so on two cores it
   needs about 76 of CI's 120 minutes. Its duty runs took 185 to 262 CPU s each (4187 in all, against 515 to 776
   each before), its lane runs 683 to 916 s (about 22 minutes each before), its nearend runs 73 to 92 s and its
   serialiser runs 65 to 80 s (each bench's cpu_s). The corrector's settling, three to four periods within about 1
   mV against 8 to 13 for the current-starved corrector, and the fixed holds made most of the cut; the model's
   start-up through a stand-in line, its detector clocks from the session and its PRBS fit at 20 ps took about 50
   CPU s more off each lane run. The run of commit 63722d1 before it, beside other runs on the same cores, took
   179.1 CPU minutes, and the run of commit 24dbb4c stopped the lane at ss_1v14_125c (Detector replay stopped on a
   clock edge) at 148.9.
