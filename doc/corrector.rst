Duty-cycle corrector
====================

The corrector (dcc) takes the receiver's 1.25 GHz clock ck and drives the complementary clock ckp and ckn. An
8-bit code moves the rising edge of ckp, and ckp's duty rises with the code. The falling edge of ckp is not moved by
the code, and the code register loads on it.

Delay chain
-----------

The chain alternates 12 dcc_fall stages and 12 dcc_late stages. A dcc_fall stage discharges its internal node
through an nmos current source when its input rises and restores it at once when the input falls, so it delays
only the rising edge. A dcc_late stage is a dcc_fall stage between two inverters, so it delays only the falling
edge. The dcc_fall stages take the code current and the dcc_late stages a fixed current near that of mid-code.
Both edges therefore pass through the same kind of ramp, and the code of zero correction moves little from corner
to corner.

The code current is a base of 708 reference units plus the code's own units, steered by each bit between the
stage bias and a dump node that carries the same base current. The stage delay goes as one over its current, so
the gain at code 0 is about 1.4 times that at code 255. A smaller base would give more range in fewer stages but a
more uneven step.

Code register
-------------

Eight flip-flops load the code on the rising edge of ckn, which is the falling edge of ckp. They take ckn itself
rather than a separate clock buffer, so their clock has the full swing of the output for every code, and ckp
carries a dummy of the same gate area. The steered current changes the slope of a ramp and never reverses it, so
a code step that lands during a ramp should move that edge part of the way without a runt pulse. The bench's
code-step transient with the divider checks this, and it found no missing edge at any corner.

Testbench
---------

The corrector testbench feeds the receiver at 1.25 GHz through 50 ohm and 150 fF with 40 ps edges, drives the
code pins through logic buffers, and loads ckp and ckn with 80 fF each. Every figure below comes from one
transient per group in which the input duty or the code changes every few cycles and each step is measured over
its last two cycles. The first segment of each transient is held longer, because the register powers up with an
unknown code.

The span is the range of input duty, searched in 1% steps from 50% down to 40% and up to 60%, over which code 0
gives less than 50% and code 255 more than 50%. Code 255 is taken on the low side and code 0 on the high side.
Code 0 on the low side and code 255 on the high side are taken at 50% input, where they are further from 50% than
at any input duty on that side. The step is the largest change of the even-odd difference (high time less low
time of ckp) between neighbouring codes at 50% input, taken over codes 0 to 8, where the gain is widest, and over
the pairs across the carries of bits 5, 6 and 7 and at 254 to 255. A last transient at 45% input steps the code
across the mid-scale carry and both ends at eight phases of the cycle with the divider on ckp and ckn, and counts
irregular periods of ckp and of the divider's c625p and the narrowest pulse of ckp.

Results
-------

The figures below are from the schematic with junction areas and estimated wire loads, from one run of the
corrector bench at each corner (``signoff sim`` of the bench, as ``make corrector`` runs it). The duty table and
the first code of each step pair settle 14 cycles. The step is taken over codes 0 to 8 and the carries of bits 5,
6 and 7 and at 254 to 255, as above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span of input duty
     - Largest step of even-odd
     - Monotonic
     - Code-step transient
     - Power of clk_in and dcc
   * - tt_1v20_25c
     - 40 to 60%
     - 3.1 ps (at code 31)
     - no
     - no missing edge, narrowest pulse 282 ps
     - 3.98 mW
   * - ss_1v14_125c
     - 40 to 60%
     - 7.0 ps (at the mid-scale carry, 127 to 128)
     - no
     - no missing edge, narrowest pulse 290 ps
     - 3.40 mW
   * - ff_1v26_m40c
     - 41 to 60%
     - 2.0 ps (at code 7)
     - no
     - no missing edge, narrowest pulse 280 ps
     - 4.53 mW

The step exceeds 2.5 ps at tt and ss, the code is not monotonic across a carry at every corner, and the span at ff
misses 40% by a point, so the corrector stands in signoff/pending. The ckp duties at codes 0, 128 and 255 with a
45% input are 31.0, 45.6 and 56.4% at tt, 30.2, 44.4 and 55.5% at ss and 33.0, 45.7 and 54.9% at ff. The crossing
skew between ckp and ckn is 10.4 ps at tt, 13.2 ps at ss and 6.5 ps at ff, and it is what leaves the even-odd rows
unmet (README).

While the circuit was sized, single transients at 50% input with the code held from the start gave these ckp
duties, from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 255
   * - ss_1v14_125c
     - 34.0%
     - 60.5%
   * - ff_1v26_m40c
     - 38.0%
     - 60.0%

At ff the range is 22 points against 26.5 at ss, so the span at ff is expected near 40 to 60% but is not shown.
A code step across half the range or more takes about 10 ns to settle at ss, because the steered current charges
the stage bias node through the steering switches' junctions. The duty table at 42%, 45% and 58% input and the first
code of each step pair therefore get 14 cycles, and at five cycles their values at ss were still moving by 4 to
7 ps a cycle.
