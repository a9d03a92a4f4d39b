Crossed corners
===============

The locked corners of the lane tie each process corner to one end of supply and temperature and to the same end of
the passive spread: tt_1v20_25c, ss_1v14_125c with ss devices and wcs resistors and capacitors, and ff_1v26_m40c
with ff devices and bcs resistors and capacitors. Silicon can also combine them the other way. The specification
allows a supply of 1.2 V +-5% over -40 to 125 C, and the kit's rppd resistors and cap_cmim capacitors vary apart
from the MOS devices. The four crossed corners below stay inside those ranges and pair what the locked corners keep
apart.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 16 34

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - What it probes
   * - ss_1v14_m40c
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - Slow and cold. With little gate overdrive at 1.14 V, the higher threshold at -40 C can make a stage slower
       than at 125 C.
   * - ff_1v14_125c
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - Fast and hot at low supply. Leakage and OFF currents are highest, and the loops have the least headroom with
       fast devices.
   * - ss_1v14_125c_bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - Slow transistors against fast passives. RC-timed parts (filters, decoupling, loop poles, the back
       termination) move against the device speed.
   * - ff_1v26_m40c_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - Fast transistors against slow passives, the opposite pairing.

The crossed corners are held in benches/crossed.toml, a configuration of kind models with the four corners, the
lane's leaf cells and the benches of the blocks. It includes no locked limits, so it judges nothing, and it lies
outside signoff/, so CI never runs it. The shortest bench of each block was run once at each crossed corner with
``signoff sim``, on the schematic, except the corrector bench, which was run at one crossed corner only. The
figures are printed by the benches and judged here against the bounds stated for each block. The runs were made
from a working copy of that configuration with the same corners, cells and benches, one simulation at a time.

Serialiser
----------

The serialiser bench (clk_div, latch_mux and retimer) sends 20 PRBS7 bytes through the serialiser at a ckp duty of
42% and of 58% and compares main with the bytes sent and post with main one UI earlier. A crossing fails if either
stream has an error or a stray edge, or if any slack is negative. Each run took 2.5 to 3.1 CPU minutes, so both
duties were run at every crossing. Every figure in the table comes from ``signoff sim benches/crossed.toml
serialiser --corner CORNER --at duty=DUTY`` with the corner and duty of its row, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 12 12 26 12

   * - Corner
     - Duty
     - Bits
     - Errors (main, post)
     - Stray edges (main, post)
     - Smallest slack
     - Result
   * - ss_1v14_m40c
     - 42%
     - 149
     - 0, 0
     - 0, 0
     - 119.6 ps (main even)
     - Pass
   * - ss_1v14_m40c
     - 58%
     - 150
     - 0, 0
     - 0, 0
     - 104.8 ps (main odd)
     - Pass
   * - ff_1v14_125c
     - 42%
     - 150
     - 0, 0
     - 0, 0
     - 158.3 ps (retimer hold)
     - Pass
   * - ff_1v14_125c
     - 58%
     - 150
     - 0, 0
     - 0, 0
     - 158.2 ps (retimer hold)
     - Pass
   * - ss_1v14_125c_bcs
     - 42%
     - 149
     - 0, 0
     - 0, 0
     - 101.3 ps (main even)
     - Pass
   * - ss_1v14_125c_bcs
     - 58%
     - 150
     - 0, 0
     - 0, 0
     - 86.1 ps (main odd)
     - Pass
   * - ff_1v26_m40c_wcs
     - 42%
     - 150
     - 0, 0
     - 0, 0
     - 124.8 ps (retimer hold)
     - Pass
   * - ff_1v26_m40c_wcs
     - 58%
     - 150
     - 0, 0
     - 0, 0
     - 124.3 ps (retimer hold)
     - Pass

Both streams are free of errors and stray edges at every crossed corner and both duties. The smallest slack is that
of the main cell's odd latch at ss_1v14_125c_bcs and 58% (86.1 ps), against 84.4 ps for the same path at the locked
slow corner (Serialiser timing, Results). The retimer's hold against the odd latch is smallest at ff_1v26_m40c_wcs
(124.3 ps). Post's largest departure from main's next crossing is 5.7 ps.

Driver
------

The nearend bench (seg_select, predriver, bridge, replica and pad) raises en with the supply up, waits for bias_ok,
and then sweeps the de-emphasis codes 0 to 15 into the 14 dB line before a PRBS7 run at code 9. A crossing fails
where it misses a row of the specification's limits for de-emphasis (range at least 9 dB, step at most 2 dB, at
most 0.5 dB at code 0) or common mode (0.54 to 0.66 V), or where bias_ok does not rise within the sequencer's
time-out of 6.55 us. The de-emphasis rows bind only at the slow corner in the locked limits, and are applied here
at every crossed corner. Every figure comes from ``signoff sim benches/crossed.toml nearend --corner CORNER`` with
the corner of its row, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 18 12 12

   * - Corner
     - Range (dB)
     - Step (dB)
     - Code 0 (dB)
     - Common mode (V)
     - Start-up (us)
     - Result
   * - ss_1v14_m40c
     - 6.84
     - 2.31
     - 5.71
     - 0.500 to 0.575
     - 1.80
     - Fail
   * - ff_1v14_125c
     - Not measured
     - Not measured
     - Not measured
     - Not measured
     - Never, bias_ok stays low
     - Fail
   * - ss_1v14_125c_bcs
     - 10.44
     - 1.62
     - 0.05
     - 0.577 to 0.595
     - 1.28
     - Pass
   * - ff_1v26_m40c_wcs
     - 10.53
     - 1.73
     - 0.07
     - 0.624 to 0.637
     - 1.19
     - Pass

Clock receiver and duty-cycle corrector
---------------------------------------

The corrector bench (clk_in, dcc and clk_div) finds the span of input duty that codes 0 and 255 square, the duty at
three input duties and three codes, the largest even-odd step between neighbouring codes, and the code-step
transient with the divider of the design review's finding 9. A crossing fails if the span does not cover 40 to 60%
or the step exceeds 2.5 ps. The bench takes about 20 CPU minutes a corner, so it was run at one crossed corner
only, with ``signoff sim benches/crossed.toml corrector --corner ss_1v14_m40c``, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 22 22

   * - Corner
     - Span of input duty
     - Step
     - Code-step transient
     - Result
   * - ss_1v14_m40c
     - 40 to 60%, the whole range searched
     - Not measured
     - Not run
     - Fail, the bench stopped

Duty detector
-------------

The detector bench (duty_detector behind clk_in, dcc, clk_div and the 2:1 loads) simulates the clock path at codes
0 and 255, replays each clock into the detector alone to find the filter's settling and its ripple at the strobe
phase, and ramps the averaged difference in each order of the swap to find the comparator's flip. A crossing fails
if the ripple exceeds 0.5 mV, if the settling exceeds the 205 ns that the logic waits between strobes, or if
det_out does not flip. Every figure comes from ``signoff sim benches/crossed.toml detector --corner CORNER --at
duty=0.5`` with the corner of its row, on the schematic, after the detector's mend described under Failures below
(ripple, settling and offsets with the corrector as committed with its complementary outputs, poles from the same
detector behind the earlier corrector). The runs before the mend gave 0.522, 0.203, 0.504 and 0.338 mV of ripple in
the order of the table, and those figures were also skewed by the bench's replay of a clock that was still settling
(doc/design_notes.rst).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 22 14 12

   * - Corner
     - Ripple (mV)
     - Settling (ns)
     - Offset, swap low and high (mV)
     - Poles (ns)
     - Result
   * - ss_1v14_m40c
     - 0.115
     - 160.2
     - 0.091, 0.091
     - 9.5, 21.2
     - Pass
   * - ff_1v14_125c
     - 0.209
     - 105.8
     - 0.037, 0.037
     - 6.6, 16.4
     - Pass
   * - ss_1v14_125c_bcs
     - 0.200
     - 109.0
     - 0.052, 0.052
     - 6.4, 16.1
     - Pass
   * - ff_1v26_m40c_wcs
     - 0.145
     - 157.0
     - 0.063, 0.063
     - 9.1, 22.0
     - Pass

det_out flipped in both orders of the swap at every crossed corner, since the bench stops where a ramp gives no
flip. The settling stays inside the logic's wait at every corner.

Failures
--------

Driver at ss_1v14_m40c
   The off-going gates of the bridge are slow at ss and -40 C. The run's own measurement deck, cut to 10 ns and
   with the gates of segment 4 written out, was run in ngspice at ss_1v14_m40c and, for comparison, with the models
   of the locked slow corner (ss_1v14_125c), schematic. At 125 C every bridge gate settles within about 0.3 ns of
   the predriver edge. At -40 C the gates that go on still do, but gate_np (the padp sink, from von_n down to
   voff_n) slews at about 0.25 V/ns and is still 21 mV from voff_n 1.4 ns later, and gate_pn (the padn source, up
   to voff_p) takes about 1 ns. The devices that pull those gates, xlowernp and xlowernn down to voff_n and
   xupperpp and xupperpn up to voff_p, have only vdd less voff_n, or voff_p, as their drive. The replica raises
   voff_n from 0.34 V at 125 C to 0.48 V at -40 C, and lowers voff_p from 0.81 V to 0.66 V, to hold the OFF current
   as the threshold rises, so their drive falls from about 0.80 V to 0.66 V while their threshold rises. The pad
   edge then has a tail of about 1 ns, the first bit of each run reaches only half of the settled amplitude (code 0
   reads -5.7 dB), and the de-emphasis steps grow. Because the sinks turn off later than the sources, the pads are
   pulled down through every transition, and the common mode falls from 0.575 V at rest to 0.500 V during the PRBS
   run, faster than the centre-tap loop restores it.

   Proposed mend: give the off-going devices of the last stage in bridge_segment more drive. Widening them was
   tried on copies of the 10 ns deck, schematic, with the differential read at the centres of the first and fourth
   bits after the rising edge at code 0. With xlowernp and xlowernn at 2 um (from 0.5 um), xupperpp and xupperpn
   at 2 um (from 1 um) and their cancellers scaled alike, the 20 to 80% rise at ss_1v14_m40c falls from 320 to 140
   ps and the first bit comes to -1.4 dB of the fourth, against -6.6 dB unchanged. At 4 um for all four it comes
   to -0.9 dB, but ff_1v26_m40c_wcs then moves from -0.06 to -0.7 dB. Width alone therefore does not bring code 0
   inside 0.5 dB at both ends. The 2 um step is the smallest change shown to help, and the rest needs more gate
   drive for the off-going devices at the cold end, which was not tried here. Any change must be checked with the
   whole nearend bench at every corner, locked and crossed.

Driver at ff_1v14_125c
   bias_ok never rises. The run's own start-up deck was repeated in ngspice with the replica's nodes written out,
   at ff_1v14_125c, schematic. The centre tap settles at 0.576 V, inside its window of 0.532 to 0.608 V. The
   replica unit's load voltage (unitp less unitn) settles at 0.261 V, above the top of its window (0.218 V at 1.14
   V), so the ON current is about 35% above its target and onbelow_b stays high. unitn sits 0.130 V below the
   centre tap where the von_n loop aims for 0.095 V. von_n stays at 0.723 V, which at fast devices and 125 C passes
   too much current. A second repeat of that deck in ngspice with the integrators' outputs written out shows
   drive_von_n at 0.009 V from 2 us on, the bottom rail of its integrator. The von_n driver (replica_source, a
   flipped follower) holds its level one source-gate voltage of its sense device and one degeneration drop above
   its set input, so with the set input at ground von_n can go no lower than about 0.72 V. At ff and 125 C the sink
   needs a lower level, so the loop saturates and the ON window keeps bias_ok low. The other three integrators stay
   off their rails.

   Proposed mend: lower the floor of the von_n driver by about 0.1 V, for example by taking the 1 kohm degeneration
   out of that instance and widening its sense device (a parameter of replica_source, so that the voff_p driver
   keeps its own), and repeat the start-up at ff_1v14_125c to see drive_von_n leave its rail.

Corrector at ss_1v14_m40c
   The bench stopped in its duty table with no cycle of ckp in the last window of the segment at 58% input duty and
   code 255. In that segment the rising edge of ckp moves earlier on every cycle until it meets the falling edge,
   and ckp then stays high. At ss and -40 C the current-starved stages are far slower than at 125 C, so the code
   moves the duty much further. The span transients of the same run, read with the bench's own sweep function, give
   27.0% at code 0 and 69.0% at code 255 for a 50% input. A run of the same bench on the same schematic at the
   locked corners (``signoff sim`` of the corrector bench at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, schematic)
   gives 34.0% and 61.0% at ss_1v14_125c, and 69.7% at 58% input and code 255. With code 255 at 58% input the low
   phase narrows to 124 ps within eight cycles and then no longer passes the chain. The span covers 40 to 60%, but
   the step, the code-step transient and the monotonic check were never reached. At the locked corners the bench
   ran through in that run, so the stop is caused by the crossed corner, not by the bench. That run also gives a
   step of 6.95 ps and a non-monotonic code at ss_1v14_125c, so the step already exceeds 2.5 ps at the locked slow
   corner, and the wider gain at ss_1v14_m40c can only make it larger.

   Proposed mend: bound the corrector's range at the slow and cold corner, for example by raising the base current
   of the code-steered stages (now 708 reference units) until code 255 at 58% input keeps a low phase of at least
   the chain's narrowest passing pulse at ss_1v14_m40c, then check that the span at ff still covers 40 to 60%. The
   bench's duty table could also leave out the input-code pairs that the loop never reaches (58% at code 255, 42%
   at code 0), but that only hides the stuck clock, which the loop would meet if it ever strobed there.

   After the corrector's repair (complementary outputs, narrow steering switches), one run of the corrector bench at
   ss_1v14_m40c (``signoff sim`` of the corrector bench with this corner, schematic) still stops in its duty table
   at 58% input and code 255. Its span is 40 to 60%, and codes 0 and 255 give 30.1 and 70.4% at a 50% input. Once
   ckp sticks high, ckn stays low, and the code register, which loads on ckn, can no longer take a lower code, so an
   override to code 255 at this corner would stop the clock. The search starts at code 128, which gives 61.4% here,
   so a calibration should not reach 255, but that was reasoned and not simulated. The step of 6.95 ps at
   ss_1v14_125c quoted above was measured before the code had settled, and the repaired corrector's step is 2.32
   ps there (doc/corrector.rst). The proposed mend above still stands.

Detector at ss_1v14_m40c and ss_1v14_125c_bcs
   The ripple at the strobe phase was 0.522 mV at ss_1v14_m40c and 0.504 mV at ss_1v14_125c_bcs, against 0.203 and
   0.338 mV at the fast crossed corners. It follows the slow devices whether the passives are wcs or bcs, so the
   filter's RC is not its main cause. The two replay decks of the ss_1v14_m40c run were repeated in ngspice with
   the strobe held low, schematic. The ripple at the strobe phase then falls from 0.522 and -0.363 mV to -0.015 and
   -0.062 mV, so the strobe itself makes it. Its sign follows the latch's decision (positive in the replay that
   ends above zero, negative in the other), which points to differential kickback from the strobed latch through
   the preamplifier's input devices (8 um by 0.5 um) into inp and inn, which the slow devices let through more. The
   same bench at the locked slow corner (``signoff sim`` of the detector bench at ss_1v14_125c with ``--at
   duty=0.5``, schematic) gave 0.529 mV, so the ripple exceeded 0.5 mV there as well, and the crossed corners did
   not cause it.

   Mend: a cascode pair with its gates at vdd now sits between the preamplifier's input devices and its loads,
   which fell from 30 to 15 kohm, and the swap switches are 1 um (nmos) and 2 um (pmos). The ripple is 0.11 to 0.27
   mV at the three locked and four crossed corners and no longer follows the latch's decision.

Repeating the runs
------------------

These commands, from the project's root, repeat every bench run above with benches/crossed.toml. They take about 23
CPU minutes for the serialiser, 8 for the nearend bench and 13 for the detector bench. The corrector bench took 20
to 22 CPU minutes a corner at the locked corners, so about 80 at the four crossed corners. Run them one at a time.

.. code-block:: sh

   signoff sim benches/crossed.toml serialiser --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs --at duty=0.42,0.58
   signoff sim benches/crossed.toml nearend --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs
   signoff sim benches/crossed.toml corrector --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs
   signoff sim benches/crossed.toml detector --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs --at duty=0.5

What was not run
----------------

The corrector bench was not run at ff_1v14_125c, ss_1v14_125c_bcs or ff_1v26_m40c_wcs, because it takes about 20
CPU minutes a corner. Its one run, at ss_1v14_m40c, stopped in its duty table, so its step, its monotonic check
and its code-step transient (divider edges missing, narrowest ckp pulse) were not measured at any crossed
corner. The nearend bench at ff_1v14_125c stopped after the start-up, so its de-emphasis, common mode, currents
and headroom were not measured there. No crossed corner was run with mismatch samples, and no run used an
extracted layout. The duty bench, the model and the lane were not run at the crossed corners, so the even-odd
difference at the pad after correction and the PRBS through the channel are not known there. The channel has no
corner, and the logic is RTL.
