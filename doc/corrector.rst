Duty-cycle corrector
====================

The corrector (dcc) takes the receiver's 1.25 GHz clock ck and drives the complementary clock ckp and ckn. An
8-bit code widens ckp's high phase, and ckp's duty rises with the code. The code register loads on the falling
edge of ckp, and rst clears it at once to code 128. ckn is made together with ckp edge by edge by cross-coupled
pairs, so that the high time of ckn equals the low time of ckp.

Edge chain
----------

The chain is eight dcc_stage stages after an inverter. Each stage delays one edge of its input on a ramp and passes
the other at once: its ramp node falls through an nmos, an rppd resistor and an rsil resistor into the stage's
capacitors, and the output rises when the ramp crosses an inverter's threshold. The odd stages delay the falling
edge of ckp and the even stages its rising edge, so that every stage's fixed delay cancels against a stage like it.
A code step adds a unit to an odd stage or takes one from an even stage, and both widen ckp's high phase. The
stages run in the order 2, 1, 4, 3, 6, 5, 8, 7, so that the last stage is a loaded one at code 255, where ckp's low
phase is narrowest, and no phase inside the chain is narrower than ckp's own (Design notes, What stops the clock in
the chain). Most of the ramp's resistance is rppd, whose spread over the corners is narrow and whose temperature
slope is small; the rsil in series rises with temperature where the transistors speed up.

Capacitor units
---------------

A unit is the kit's smallest mim capacitor, 2.2 fF, switched on its ground side by a 0.5 um nmos. Bits 3 to 7 are
binary banks on every stage, 16 units for bit 7 down to 1 for bit 3. Bits 0 to 2 count in thermometer code over
stages 1 to 7, one unit on each, so a code step moves one unit on one stage and every stage's load follows the code
monotonically. Odd stages switch their units on while a bit is set and even ones while it is clear, so every stage
carries the same load at code 128. Every stage has a base load of 8 units but stage 7, the last, which has 2.

Each switched unit has the kit's least pmos from the ramp to its lower plate, gated with the unit's switch. While
the unit is open the pmos clears its charge at the top of each ramp, so its lower plate follows the ramp and holds
no charge that the code does not set. Without it an open plate floated on the switch's junction and the duty at a
code depended on the codes before it (Design notes, Open plates held by a least pmos).

High-phase extender
-------------------

The chain's gain follows its ramps' RC and its gates' speed, so the slow corners move ckp about twice as far as the
fast ones for the same code, and the span at ff_1v26_m40c needs all of the fast corners' gain. Left alone, code 0
takes a 42% input at ss_1v14_125c to a ckp high phase of 132 ps with a 1.10 V peak, which the divider's flops do not
count (Design notes, Divider stopped at code 0). The inverter after the chain is therefore a nand of the chain's
output e7 and hold, a one-shot that goes low when e7 falls and rises three least inverters later, or two gates after
e7 rises if that comes first. A high phase longer than the one-shot ends on e7 as before; a shorter one ends on hold,
up to about 70 ps later at ss_1v14_125c, where code 0 at a 42% input gives a 203 ps high phase. Its release is
gradual: at 50% input code 0's high phase of about 262 ps gains 1 ps at ss_1v14_125c and 2 ps at ss_1v14_m40c, and
the steps from code 0 to 8 there are 6 to 8% smaller than with an inverter. At tt_1v20_25c and ff_1v26_m40c codes 0,
128 and 255 at 42, 50 and 58% input read within 1 ps of the inverter's (probe decks of the clock path outside the
benches, schematic).

The extender cannot restore a phase that the chain itself loses. At ss_1v14_125c and code 0 the divider runs at a
41.5% input and stops at 41%, where stage 7 no longer passes e8's 97 ps high phase; at code 255 the low phase keeps
it running up to a 62% input at ss_1v14_125c and ss_1v14_m40c and stops it at 64% (the same probe decks).

Code register
-------------

Eight master-slave flops load the code on the falling edge of ckp, which the code never moves, and rst clears them
to code 128 (bit 7 is stored inverted). Their pass gates take ckp and ckn themselves, 1.35 um of gate a flop on
each, so both clocks carry the same load and a master is open for the whole of ckp's high phase, which the extender
keeps at 203 ps or more at ss_1v14_125c.

Testbench
---------

The corrector bench (``benches/corrector.py``) feeds the receiver at 1.25 GHz through 50 ohm and 150 fF with 40 ps
edges, drives the code pins through logic buffers, and loads ckp and ckn with 80 fF each. Its full run (``make
corrector``) finds the span of input duty that codes 0 and 255 square, searched in 1% steps from 50% down to 40% and
up to 60%; holds codes 0, 128 and 255 at 42, 45 and 58% input and reads the duty and the complement skew (ckp's low
time less ckn's high time) in each window; takes the largest change of even-odd between neighbouring codes at 50%
input over codes 0 to 8 and across every carry, which must also never fall; and runs a glitch transient at 45%
input with the divider on ckp and ckn, stepping across the mid-scale carry and both ends at eight phases of the
cycle, counting lost edges of ckp and of the divider and the periods each step takes to settle within 0.25 mV of
mean ckp less ckn over a divider cycle.

Its short mode (``--ends``, the crossed configuration's bench) holds code 255 at 42% and code 0 at 58% input, and
both codes at the other end, and runs a power-up at code 255 with a 58% input that rst must clear. Its path mode
(``--path``, the lane configuration's corrector_path row) reaches code 204 at ff_1v26_m40c and 45% input from 200
and from 208 in the lane's corrector session, each code held 9 periods, and prints both means of ckp less ckn. Its
code 0 mode (``--code0``, the lane configuration's corrector_code0 rows at ss_1v14_125c) holds codes 128, 0 and 255
at a 42% input with the divider on ckp and ckn, code 0 for 16 periods and code 255 for 12, and counts the periods of
c312p outside 3.5 to 4.5 periods of ckp from code 0's pins to the end, with ckp's duty over the last divider cycle of
each code; code 255 above 50% shows that the register left code 0.

Results
-------

The figures below are from the schematic, one run of the full bench at each corner on the corrector of commit
7a9de27: the locked corners from ``signoff sim benches/design.toml corrector --corner CORNER`` and the two crossings
of CI from ``signoff sim benches/crossed.toml corrector --corner ss_1v14_m40c,ff_1v14_125c``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span of input duty
     - Largest step of even-odd
     - Monotonic
     - Complement skew, worst window
     - Settle, periods
     - Power of clk_in and dcc
     - CPU s
   * - tt_1v20_25c
     - 40 to 60%
     - 2.63 ps (codes 127 to 128)
     - yes
     - 0.66 ps (58%, code 255)
     - 8
     - 6.68 mW
     - 915
   * - ss_1v14_125c
     - 40 to 60%
     - 2.44 ps (codes 0 to 1)
     - yes
     - -0.53 ps (58%, code 255)
     - 10
     - 5.88 mW
     - 850
   * - ff_1v26_m40c
     - 42 to 58%
     - 1.51 ps (codes 127 to 128)
     - yes
     - -0.88 ps (45%, code 255)
     - 8
     - 7.38 mW
     - 932
   * - ss_1v14_m40c
     - 40 to 60%
     - 2.49 ps (codes 0 to 1)
     - yes
     - 0.78 ps (42%, code 0)
     - 9
     - 5.89 mW
     - 930
   * - ff_1v14_125c
     - 41 to 58%
     - 2.18 ps (codes 127 to 128)
     - yes
     - -3.35 ps (42%, code 128)
     - 8
     - 6.28 mW
     - 810

No edge of ckp or of the divider was lost in any glitch run. The narrowest ckp pulse there was 261, 225, 290, 223
and 288 ps in the order of the table. With a 45% input codes 0, 128 and 255 give 32.6, 44.9 and 57.1% at tt, 28.1,
44.8 and 61.7% at ss_1v14_125c and 36.3, 45.1 and 53.8% at ff_1v26_m40c; with a 42% input code 0 gives 29.6, 25.3
and 33.3%. At ff_1v14_125c code 0 reads 50.00% at a 59% input, so the span ends at 58% there; the same sweep of the
netlist with an inverter in place of the extender's nand read 49.84% (a probe deck outside the benches, schematic).
The worst complement window at ff_1v14_125c, code 128 at a 42% input, lies far below 50% where the loop does not
hold it.

The largest step exceeds the plan's 2.5 ps at tt (signoff/pending: corrector_step). At the slow corners the largest
steps, at codes 0 to 1, read below 2.5 ps only because the extender shortens the steps from code 0 to 8 there by 6
to 8% (High-phase extender); a unit on a light stage moves ckp more than one on a loaded stage, most at code 0 and
across the carry into bit 7, and no change has yet been aimed at the step.

The short mode at the crossings of CI (``signoff sim signoff/crossed.toml corrector_ends``, schematic, commit
7a9de27) gives 59.44% at code 255 and 42% input and 40.52% at code 0 and 58% at ss_1v14_m40c, 51.76% and 48.99% at
ff_1v14_125c, no stopped run, and clk312's first edge 3.54 and 2.95 ns after rst falls in the power-up case. The
code 0 case gives no gap of c312p with code 0 at 25.31, 29.58 and 33.26% and code 255 at 58.48, 54.12 and 50.88% at
ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c (``signoff sim signoff/lane.toml corrector_code0``, schematic, commit
7a9de27), and no gap at the six crossings of benches/crossed.toml (doc/crossed_corners.rst). The path case gives
6.184 and 6.182 mV, 0.002 mV apart (``signoff sim signoff/lane.toml corrector_path``, schematic, commit 7a9de27).
