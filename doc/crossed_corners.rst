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
   * - ff_1v26_125c
     - ff
     - 1.26 V
     - 125 C
     - bcs
     - Fast and hot at high supply, the other end of the replica's loops from ss_1v14_m40c.
   * - ff_1v20_85c
     - ff
     - 1.20 V
     - 85 C
     - bcs
     - Fast and warm at nominal supply, where the replica's first level drivers already failed.

The crossed corners are held in benches/crossed.toml, a configuration of kind models with these corners, the
lane's leaf cells and the benches of the blocks. It includes no locked limits, so it judges nothing, and it lies
outside signoff/, so CI never runs it. The shortest bench of each block was run at each crossed corner with
``signoff sim``, on the schematic, except the corrector bench, which was run at the two crossings of CI only. The
figures are printed by the benches and judged here against the bounds stated for each block.

Two crossings are rows in CI. signoff/crossed.toml, a configuration of kind models with the driver's leaf cells
and the corners ss_1v14_m40c and ff_1v14_125c, judges the nearend bench's de-emphasis and common-mode figures at
the specification's limits and bias_ok's rise within the sequencer's time-out, and CI runs it beside the lane's
configuration, with the corrector's end codes and power-up case from its short mode at the same two corners
(below).

Serialiser
----------

The serialiser bench (clk_div, latch_mux and retimer) sends 18 PRBS7 bytes through the serialiser at a ckp duty of
42% and of 58% and compares main with the bytes sent and post with main one UI earlier. A crossing fails if either
stream has an error or a stray edge, or if any slack is negative. Each run took 4.5 to 5.0 minutes, eight at a time
beside the nearend bench's four runs on eight cores, and both duties were run at every crossing. Every figure in the
table comes from ``signoff sim benches/crossed.toml serialiser --corner CORNER --at duty=DUTY`` with the corner and
duty of its row, on the schematic.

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
     - 133
     - 0, 0
     - 0, 0
     - 119.6 ps (main even)
     - Pass
   * - ss_1v14_m40c
     - 58%
     - 134
     - 0, 0
     - 0, 0
     - 104.8 ps (main odd)
     - Pass
   * - ff_1v14_125c
     - 42%
     - 134
     - 0, 0
     - 0, 0
     - 158.3 ps (retimer hold)
     - Pass
   * - ff_1v14_125c
     - 58%
     - 134
     - 0, 0
     - 0, 0
     - 158.3 ps (retimer hold)
     - Pass
   * - ss_1v14_125c_bcs
     - 42%
     - 133
     - 0, 0
     - 0, 0
     - 101.3 ps (main even)
     - Pass
   * - ss_1v14_125c_bcs
     - 58%
     - 134
     - 0, 0
     - 0, 0
     - 86.1 ps (main odd)
     - Pass
   * - ff_1v26_m40c_wcs
     - 42%
     - 134
     - 0, 0
     - 0, 0
     - 124.8 ps (retimer hold)
     - Pass
   * - ff_1v26_m40c_wcs
     - 58%
     - 134
     - 0, 0
     - 0, 0
     - 124.5 ps (retimer hold)
     - Pass

Both streams are free of errors and stray edges at every crossed corner and both duties. The smallest slack is that
of the main cell's odd latch at ss_1v14_125c_bcs and 58% (86.1 ps), against 84.4 ps for the same path at the locked
slow corner (Serialiser timing, Results). The retimer's hold against the odd latch is smallest at ff_1v26_m40c_wcs
(124.5 ps). Post's largest departure from main's next crossing is 5.7 ps.

Driver
------

The nearend bench (seg_select, predriver, bridge, replica and pad) raises en with the supply up, waits for bias_ok,
and then sweeps the de-emphasis codes 0 to 15 into the 14 dB line before a PRBS7 run and a 1010 run at code 9. A
crossing fails where it misses a row of the specification's limits for de-emphasis (range at least 9 dB, step at
most 2 dB, at most 0.5 dB at code 0) or common mode (0.54 to 0.66 V), where bias_ok does not rise within the
sequencer's time-out of 6.55 us, or where the pad's pulse-width distortion (pad_pwd_ps, the mean high UI less the
mean low UI of the 1010 run at the near-end pad) reaches 10 ps. The de-emphasis rows bind only at the slow corner in
the locked limits, and are applied here at every crossed corner. The figures come from the schematic of the lane's
redesigned bridge last stage, predriver and replica and the re-sized segment select (Design notes, Output stage
and Replica), with the code sweep and prbs at a 40 ps step and the 1010 run apart at 10 ps (Design notes, Levels
and crossings of the nearend bench at their own steps). The rows at ss_1v14_m40c and ff_1v14_125c are from CI's run
of signoff/crossed.toml on a clean clone of commit 3f3b87a. The other four are from ``signoff sim
benches/crossed.toml nearend --corner CORNER``, as ``make crossed``'s nearend line runs it, on the same driver and
bench.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 16 10 10 10 10

   * - Corner
     - Range (dB)
     - Step (dB)
     - Code 0 (dB)
     - Common mode (V)
     - PWD (ps)
     - Ripple (mV)
     - Start-up (us)
     - Result
   * - ss_1v14_m40c
     - 10.40
     - 1.75
     - 0.36
     - 0.574 to 0.584
     - 4.4
     - 11.5
     - 1.38
     - Pass
   * - ff_1v14_125c
     - 10.26
     - 1.76
     - 0.44
     - 0.553 to 0.577
     - 7.3
     - 24.8
     - 1.45
     - Pass
   * - ff_1v26_125c
     - 10.28
     - 1.76
     - 0.40
     - 0.617 to 0.637
     - 1.7
     - 24.2
     - 0.80
     - Pass
   * - ff_1v20_85c
     - 10.38
     - 1.75
     - 0.28
     - 0.588 to 0.607
     - 2.4
     - 21.7
     - 0.86
     - Pass
   * - ss_1v14_125c_bcs
     - 10.35
     - 1.74
     - 0.24
     - 0.556 to 0.584
     - 2.7
     - 28.6
     - 1.14
     - Pass
   * - ff_1v26_m40c_wcs
     - 10.46
     - 1.75
     - 0.23
     - 0.630 to 0.640
     - -1.4
     - 10.9
     - 1.24
     - Pass

With the previous driver, the slow cold crossing reached only 6.84 dB with a 2.31 dB step, gives 5.71 dB
at code 0 and a common mode of 0.500 to 0.575 V, because the gates that turn off are pulled by devices with little
more than 0.65 V of gate drive, and bias_ok never rose at ff_1v14_125c, ff_1v20_85c or ff_1v26_125c, because the
replica's von_n driver could not take its level low enough. With the redesign the common mode at ff_1v14_125c lies
13 mV inside its limit. Before the select was re-sized the pulse-width distortion reached 13.5 ps at
ff_1v14_125c at the sweep's former 20 ps step and 11.3 ps in the 1010 run of its own (Design notes, Select's post
path stretching the high unit interval).

Clock receiver and duty-cycle corrector
---------------------------------------

The corrector in the lane is the switched-capacitor one with its reset to code 128 and the high-phase extender after
its chain (doc/corrector.rst). Its short mode holds code 255 at 42% and code 0 at 58% input, both codes at the other
end, and a power-up at code 255 with a 58% input that rst must clear; at ss_1v14_m40c and ff_1v14_125c its figures
are rows of signoff/crossed.toml, and CI runs them. Its code 0 mode holds code 0 at a 42% input for 16 periods with
the divider on ckp and ckn and then code 255, and counts the divider's lost periods. Its full bench was run at the
two crossings of CI (``signoff sim benches/crossed.toml corrector --corner ss_1v14_m40c,ff_1v14_125c``, schematic,
about 15 CPU minutes a corner). A crossing fails if the span does not cover the specification's 42 to 58%, ckp
stops, or the divider loses a count.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 26

   * - Corner
     - Code 255 at 42%, code 0 at 58% (short mode)
     - Span, full bench
     - Largest step
     - Power-up, rst to clk312
     - Result
   * - ss_1v14_m40c
     - 59.44%, 40.52%
     - 40 to 60%
     - 2.49 ps, monotonic
     - 3.54 ns
     - Pass
   * - ff_1v14_125c
     - 51.76%, 48.99%
     - 41 to 58%
     - 2.18 ps, monotonic
     - 2.95 ns
     - Pass

All figures here are from the corrector of commit 7a9de27, on the schematic: the short mode at the two crossings
of CI from ``signoff sim signoff/crossed.toml corrector_ends``, which the clean-clone CI run judges as rows
(README), and at the other four from ``signoff sim benches/crossed.toml corrector_ends``. No glitch run of the full
bench lost an edge of ckp or of the divider at either crossing. Code 255 at 42% and code 0 at 58% give 54.23% and
45.98% at ss_1v14_125c_bcs, 54.22% and 45.55% at ff_1v26_m40c_wcs, 50.87% and 49.63% at ff_1v26_125c and 51.23% and
49.14% at ff_1v20_85c, with no stopped run and clk312 running again 2.74 to 2.84 ns after rst in the power-up case;
the full bench was not run there. The code 0 mode (``signoff sim benches/crossed.toml corrector_code0``) loses no
count of the divider at any of the six crossings, with code 0 at 26.68, 33.04, 29.80, 29.55, 33.55 and 33.12% and
code 255 after it at 59.47, 51.77, 54.26, 54.23, 50.88 and 51.24% at ss_1v14_m40c, ff_1v14_125c, ss_1v14_125c_bcs,
ff_1v26_m40c_wcs, ff_1v26_125c and ff_1v20_85c.

Duty detector
-------------

The detector bench steps the detector's filter between the clocks of codes 0 and 255 at a 50% input, reads its
ripple at the strobe phase and its settling to 1 mV, and finds the comparator's flip in each order of the swap on
a ramp of 40 mV in 0.25 us. A crossing fails if the ripple reaches 0.5 mV or the filter does not settle within the
loop's wait of 204.8 ns. Every figure comes from ``signoff sim benches/crossed.toml detector --corner CORNER --at
duty=0.5``, on the schematic, run with the shorter offset ramp (about 5.5 CPU minutes a corner).

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 18 16

   * - Corner
     - tau1, tau2
     - Settling
     - Ripple
     - Flip, both orders
     - Result
   * - ss_1v14_m40c
     - 9.7, 21.2 ns
     - 160 ns
     - -0.12 mV
     - 0.47 mV
     - Pass
   * - ff_1v14_125c
     - 6.6, 16.4 ns
     - 106 ns
     - -0.21 mV
     - 0.25 mV
     - Pass
   * - ss_1v14_125c_bcs
     - 6.5, 16.1 ns
     - 109 ns
     - -0.20 mV
     - 0.31 mV
     - Pass
   * - ff_1v26_m40c_wcs
     - 8.8, 22.5 ns
     - 157 ns
     - -0.14 mV
     - -0.16 mV
     - Pass

What was not run
----------------

The corrector's full bench with the switched-capacitor corrector ran at two crossed corners only, its short mode
at all six. The nearend bench ran with ten mismatch samples at
ss_1v14_125c outside CI (Design notes, bias_ok cleared by a sag under a change of activity), but at no crossed
corner. No run used an extracted layout. The duty bench, the model and the lane were not run at the crossed
corners, so the even-odd
difference at the pad after correction and the PRBS through the channel are not known there. The channel has no
corner, and the logic is RTL.
