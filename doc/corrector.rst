Duty-cycle corrector
====================

The corrector (dcc) takes the receiver's 1.25 GHz clock ck and drives the complementary clock ckp and ckn. An
8-bit code moves the rising edge of ckp, and ckp's duty rises with the code. The falling edge of ckp is not moved by
the code, and the code register loads on it. ckn is the complement of ckp edge by edge, so that the high time of
ckn equals the low time of ckp.

Delay chain
-----------

The chain alternates 12 dcc_fall stages and 12 dcc_late stages. A dcc_fall stage discharges its internal node
through an nmos current source when its input rises and restores it at once when the input falls, so it delays
only the rising edge. A dcc_late stage is a dcc_fall stage between two inverters, so it delays only the falling
edge. The dcc_fall stages take the code current and the dcc_late stages a fixed current equal to that of code 96.
Both edges therefore pass through the same kind of ramp, and the code of zero correction moves little from corner
to corner.

The code current is a base of 708 reference units plus the code's own units, steered by each bit between the
stage bias vbnv and a dump node that carries the same base current. The stage delay goes as one over its current,
so the gain at code 0 is about 1.4 times that at code 255. A smaller base would give more range in fewer stages
but a more uneven step.

Code current and settling
-------------------------

Every junction on vbnv slows its settling after a code step, because vbnv is the gate of a diode-connected nmos
with nothing faster to charge it. The steering switches are therefore 0.3 um wide, which is still far more than
their 0.18 uA a unit needs, and the base current reaches vbnv and dump straight from its units, without a switch.
The half-size dummies on vbnv and dump cancel the switches' gate charge.

At the mid-scale carry all eight bits switch at once. The charge that this moves between vbnv and dump makes a
short dip in the duty that decays with vbnv's time constant, about 1.1 ns at ss. Measured too early, the step
across the carry looks negative. The bench therefore waits 10 cycles after a step of one code and 12 after a
larger jump before it measures.

Complement
----------

An inverter and a pass gate split the buffered chain output r1 into two phases a few picoseconds apart. Two
cross-coupled pairs follow, one on the predriver outputs bp and bn at two thirds of their drive and one on ckp and
ckn at half of theirs. Neither side of a pair can move far before the other, so each edge of ckn is made together
with the opposite edge of ckp, whatever the split leaves between them. What remains is where the pair crosses
against vdd/2, the level at which the 2:1 stages switch and the bench measures. The output pmos of 25.5 um against
the nmos of 12 um puts that crossing within a picosecond of vdd/2 at the three corners. The crossing is sensitive
to this ratio. In short transients at tt_1v20_25c while the stage was sized (schematic, not repeated by a bench),
24 um gave a skew of 3.4 ps and 28 um gave -3.6 ps. Cross-coupled pairs as strong as the forward stages gave
4.6 ps at tt and 0.6 ps at ff, because the crossing then follows the pair alone.

The complement skew is (ckn rise less ckp fall) less (ckn fall less ckp rise), which equals ckp's low time less
ckn's high time. It is zero for an exact complement, and the detector then balances the averages of ckp and ckn
with ckp at 50%.

Code register
-------------

Eight flip-flops load the code on the rising edge of ckn, which is the falling edge of ckp. They take ckn itself
rather than a separate clock buffer, so their clock has the full swing of the output for every code, and ckp
carries a dummy of the same gate area. The steered current changes the slope of a ramp and never reverses it, so
a code step that lands during a ramp should move that edge part of the way without a runt pulse. The bench's
code-step transient with the divider checks this.

Testbench
---------

The corrector testbench feeds the receiver at 1.25 GHz through 50 ohm and 150 fF with 40 ps edges, drives the
code pins through logic buffers, and loads ckp and ckn with 80 fF each. Every figure below comes from one
transient per group in which the input duty or the code changes every few cycles and each step is measured over
its last two cycles. The first segment of each transient is held 12 cycles longer, because the register powers up
with an unknown code.

The span is the range of input duty, searched in 1% steps from 50% down to 40% and up to 60%, over which code 0
gives less than 50% and code 255 more than 50%. Code 255 is taken on the low side and code 0 on the high side.
Code 0 on the low side and code 255 on the high side are taken at 50% input, where they are further from 50% than
at any input duty on that side.

The duty table holds each of codes 0, 128 and 255 at 42%, 45% and 58% input for 12 cycles before it measures. The
complement skew is measured in each of those nine windows, and the bench prints the largest in magnitude with its
sign, the two crossing delays of ckn after ckp that make it, and the input duty and code where it occurs.

The step is the largest change of the even-odd difference (high time less low time of ckp) between neighbouring
codes at 50% input. It is taken over codes 0 to 8, where the gain is widest, and over the pairs across the carries
of bits 4, 5, 6 and 7, across a second carry of bit 6 (191 to 192) and at 254 to 255, so that every carry is
crossed at least once. The duty must not fall between any two of these codes in order. A last transient at 45%
input steps the code across the mid-scale carry and both ends at eight phases of the cycle with the divider on ckp
and ckn, and counts irregular periods of ckp and of the divider's c625p and the narrowest pulse of ckp.

Results
-------

The figures below are from the schematic with junction areas and estimated wire loads, from one run of the
corrector bench at each corner (``signoff sim`` of the corrector bench with the cells clk_in, dcc and clk_div, as
``make corrector`` runs it).

.. list-table::
   :header-rows: 1

   * - Corner
     - Span of input duty
     - Largest step of even-odd
     - Monotonic
     - Complement skew
   * - tt_1v20_25c
     - 40 to 60%
     - 2.12 ps (codes 5 to 6)
     - yes
     - 0.66 ps (42% input, code 128)
   * - ss_1v14_125c
     - 40 to 60%
     - 2.32 ps (codes 0 to 1)
     - yes
     - -0.21 ps (42% input, code 0)
   * - ff_1v26_m40c
     - 40 to 60%
     - 1.81 ps (codes 15 to 16)
     - yes
     - -0.85 ps (58% input, code 255)

.. list-table::
   :header-rows: 1

   * - Corner
     - ckn fall less ckp rise
     - ckn rise less ckp fall
     - Code-step transient
     - Power of clk_in and dcc
     - CPU time of the bench
   * - tt_1v20_25c
     - -1.91 ps
     - -1.25 ps
     - no missing edge, narrowest pulse 272 ps
     - 4.43 mW
     - 27 minutes
   * - ss_1v14_125c
     - -1.94 ps
     - -2.16 ps
     - no missing edge, narrowest pulse 275 ps
     - 3.78 mW
     - 25 minutes
   * - ff_1v26_m40c
     - -0.71 ps
     - -1.56 ps
     - no missing edge, narrowest pulse 276 ps
     - 5.02 mW
     - 27 minutes

The complement skew is the worst of the nine windows of the duty table. Over all nine it lies between 0.62 and
0.66 ps at tt, -0.21 and -0.15 ps at ss and -0.85 and -0.79 ps at ff, so it does not change with code or input
duty. The ckp duties at codes 0, 128 and 255 with a 45% input are 32.7, 47.0 and 57.5% at tt, 31.0, 46.5 and 57.1%
at ss and 34.4, 47.2 and 55.8% at ff. With a 50% input, code 0 gives 37.7, 36.2 and 39.4% and code 255 gives 62.5,
62.2 and 60.8% at tt, ss and ff.

At ff the span holds with little to spare. Code 255 with a 40% input gives 50.7%, and code 0 with a 60% input gives
49.4%. At ss the steps below code 32 are all between 2.28 and 2.32 ps, and the step falls to 1.36 to 1.59 ps above
mid-scale, where the current is larger. Across the mid-scale carry the step is 1.59 ps at ss.

The strong cross-coupled pairs cost power. The same bench gave 3.98, 3.40 and 4.53 mW at tt, ss and ff before
they were added, with a reference current about 4% lower.

Short transients of the corrector alone at ss_1v14_125c (schematic, not repeated by a bench) stepped the code at
50% input and give the settle counts. From code 2 to 192, a change of 333 ps of even-odd, even-odd came within 1 ps
of its final value 12 cycles after the code pins changed and within 0.4 ps after 13. The same jump with the earlier
sizing, 0.6 um switches and the base current through switches, was still 12 ps short after 14 cycles and moving by
0.7 ps a cycle after 20. At the mid-scale carry, even-odd dipped by 5.1 ps and came within 0.1 ps of its final
value in 10 cycles. With the earlier sizing it dipped by 11 ps and was still moving by 0.3 ps a cycle after 16. The
bench's settle before a jump therefore went from 14 cycles to 12, and before a step of one code from 5 cycles,
which was too short, to 10.

Crossed corner
--------------

One run of the same bench at the crossed corner ss_1v14_m40c (``signoff sim`` of the corrector bench with a
configuration holding that corner, schematic) stopped in its duty table. At 58% input and code 255, ckp stopped
switching and stayed high. Its span transients give 30.1% at code 0 and 70.4% at code 255 for a 50%
input. Code 255 gives 59.9% at 40% input and code 0 gives 39.7% at 60% input, so the span is 40 to 60% there too.
In the eight table windows that ran, the complement skew was between -0.15 and 0.70 ps. When cold the
current-starved stages are much slower, so the code moves the duty far further than at the locked corners, and at
58% input code 255 asks for a ckp low time that the chain no longer passes. Once ckp stays high, ckn stays low and
the code register, which loads on ckn, receives no clock, so the code can no longer leave 255. A short transient at
the same corner (schematic, not repeated by a bench) stepped the code pins to 224 after ckp had stuck, and ckp
stayed high. This corner remains open.

The same bench at the other three crossed corners (``make crossed``, schematic) ran through with a monotonic step
of at most 2.20 ps and no missing edge. At ff_1v14_125c, fast devices at 125 C and 1.14 V, its span is only 43 to
58%, because the stages are fastest there and codes 0 to 255 move a 45% input only from 37.0 to 52.1%, so the
specification's 42% input is not squared at that corner (doc/crossed_corners.rst). This corner remains open too.
