Duty-cycle corrector
====================

The corrector (dcc) takes the receiver's 1.25 GHz clock ck and drives the complementary clock ckp and ckn. An
8-bit code moves ckp's edges, and ckp's duty rises with the code. ckn is the complement of ckp edge by edge, so
that the high time of ckn equals the low time of ckp. Its code register loads on the falling edge of ckp and
clears to code 128 at once when rst is high.

Edge chain
----------

The chain holds eight ramp stages behind an inverter. A stage passes its input's rising edge at once and delays
its falling edge on a ramp: a falling input discharges the stage's capacitors through an nmos and a resistor,
and the output rises when the ramp crosses its receiver's threshold. A rising input recharges the ramp and takes
the output low through a nand of the input and the receiver, so the capacitors move only the edge that the
output makes rising. Each stage inverts, and the odd stages delay ckp's falling edge and the even stages its
rising edge, so that every stage's fixed delay cancels against one like it.

The ramp resistance is a 4 by 2.9 um rppd of about 190 ohm in series with a 2 by 13 um rsil of about 45 ohm.
rppd's corners are narrow and its value nearly flat with temperature, and rsil's value rises with temperature where
the transistors speed up, so the gain varies less over the specified range than with either alone. More rsil
gave the cold fast corner too little gain.

Inside the chain a phase is narrowed by each stage that delays its end and widened by each that delays its start,
so the node before the last stage carries the output's phase less the last stage's slow-less-fast delay. A stage
that gets a phase shorter than its own slow delay drops the pulse, and ckp stops. The stages therefore run 2, 1,
4, 3, 6, 5, 8, 7 after the input inverter. At code 255, where ckp's low phase is narrowest, the last stage is then
a loaded one, and no inner phase is narrower than ckp's. At code 0 the phase before stage 7 is ckp's high phase
less stage 7's delay, which its small base load keeps short.

Code units
----------

A unit is the kit's smallest mim capacitor, 2.2 fF, switched to ground by a 0.5 um nmos, so that an open unit hangs
on the ramp only through its switch's junction. Bits 3 to 7 are binary banks on every stage, 16 units for bit 7
down to 1 for bit 3. Bits 0 to 2 count in thermometer code over stages 1 to 7, one unit on each. The odd stages
switch their units on while a bit is set and the even stages while it is clear, so a code step adds a unit to an
odd stage or takes one from an even stage, and both widen ckp's high phase.

Every code step therefore moves exactly one unit on one stage, and a carry into bit 3 or above takes units off a
stage exactly where the same stage gains the higher bit's. Every stage's load is then a monotonic function of the
code, and the duty rises with the code whatever the stages' gains. Every stage carries a base load of 8 units but
stage 7, the last, which carries 2. Those 6 units fewer bring ckp from 0.7% above the input duty at code 128 back
to it. Each bank's gate net is driven by a 4/2 um inverter, because an open switch's drain follows the ramp and
lifts a weakly held gate through the overlap.

Complement
----------

An inverter and a pass gate split the chain's buffered output into two phases a few picoseconds apart. Two
cross-coupled pairs follow, one on the predriver outputs at two thirds of their drive and one on ckp and ckn at
half of theirs, so that each edge of ckn is made together with the opposite edge of ckp. The output pmos of
25.5 um against the nmos of 12 um puts their crossing near vdd/2, where the 2:1 stages switch.

The complement skew is (ckn rise less ckp fall) less (ckn fall less ckp rise), which equals ckp's low time less
ckn's high time. It is zero for an exact complement, and the detector then balances the averages of ckp and ckn
with ckp at 50%.

Code register
-------------

Eight flip-flops load the code from one local clock buffer on ckn, which rises with ckp's falling edge, and ckp
carries a dummy of the same gate area. rst clears them at once, and bit 7 is stored inverted, so that a cleared
register holds code 128. The logic's code register also resets to 128, so after rst the search starts from the
middle of the range. If the pins still hold another code, the register loads it a period after rst falls.

Testbench
---------

The corrector testbench feeds the receiver at 1.25 GHz through 50 ohm and 150 fF with 40 ps edges, drives the
code pins and rst through logic buffers, and loads ckp and ckn with 80 fF each. Every figure below comes from one
transient per group in which the input duty or the code changes every few cycles and each step is measured over
its last two cycles.

The span is the range of input duty, searched in 1% steps from 50% down to 40% and up to 60%, over which code 0
gives less than 50% and code 255 more than 50%. The duty table holds codes 0, 128 and 255 at 42%, 45% and 58%
input. The step is the largest change of the even-odd difference (high time less low time of ckp) between
neighbouring codes at 50% input, over codes 0 to 8 and the pairs across every carry, and the duty must not fall
between any two of these codes in order. A last transient at 45% input steps the code across the mid-scale carry
and both ends at eight phases of the cycle with the divider on ckp and ckn, counts irregular periods of ckp and of
the divider, and gives the settle figure: the periods from the register's load until the mean of ckp less ckn
stays within 0.25 mV of its final value.

The short mode (``python3 benches/corrector.py --ends``) runs the four end cases in one transient, 42% and 58%
input at codes 0 and 255, and counts those in which ckp stops or loses a pulse. It then powers the corrector up at
code 255 with a 58% input, with the pins held at 255, asserts rst and checks that ckp and clk312 run again. The
crossed configuration (signoff/crossed.toml) runs it at ss_1v14_m40c and ff_1v14_125c in CI.

Results
-------

The figures are from the schematic with junction areas and estimated wire loads. The full bench ran at tt and at
ss_1v14_125c (``signoff sim benches/design.toml corrector --corner CORNER``). At tt the span is 40 to 60%, code 0
and code 255 give 37.70% and 62.12% with a 50% input, the duty is monotonic, and the largest step is 2.33 ps, at
127 to 128. The complement skew is 0.63 ps, the narrowest ckp pulse 261.4 ps, no edge of ckp or the divider is
missing in the code-step run, and clk_in and dcc take 6.65 mW. At ss_1v14_125c the span is 40 to 60%, the codes
give 32.99% and 66.99%, the duty is monotonic, the largest step is 2.62 ps, at 0 to 1, the complement skew
0.36 ps and the narrowest pulse 216.0 ps. At ff_1v26_m40c the span is 42 to 58%, short of the plan's 40 to 60%
(signoff/pending), the largest step 1.42 ps and the narrowest pulse 289 ps. At the crossed corner ss_1v14_m40c
(``signoff sim benches/crossed.toml corrector``) the span is 40 to 60%, the largest step 2.81 ps, at 127 to 128,
and the narrowest pulse 218 ps. Every one of these runs is monotonic with no edge missing. Short probes of the bench's step codes at the slow corners (a script
outside the benches, schematic) gave steps of 1.95 to 2.81 ps at ss_1v14_m40c and 1.99 to 2.62 ps at
ss_1v14_125c, so the step is over the plan's 2.5 ps at the slow corners (signoff/pending).

The settle figure reads 11 periods at both corners by the bench's rule. A step of one code is within about 1 mV
by its third or fourth period, and one across the whole range by its fifth or sixth at ss_1v14_125c. After that
the means wobble with a period of four cycles of ckp, the divider's, by 0.33 to 0.45 mV peak to peak, over the
rule's 0.25 mV. In the duty bench's search a code takes 5 to 8 periods.

The short mode at every corner (``signoff sim benches/design.toml corrector_ends`` at the locked corners and
``signoff sim benches/crossed.toml corrector_ends`` at the crossed ones, schematic) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - 42%, code 255
     - 58%, code 0
     - 42%, code 0
     - 58%, code 255
     - Stopped cases
     - Power-up recovered, rst to clk312
   * - tt_1v20_25c
     - 54.10%
     - 45.68%
     - 29.68%
     - 70.13%
     - 0
     - yes, 3.03 ns
   * - ss_1v14_125c
     - 58.61%
     - 41.35%
     - 21.82%
     - 75.57%
     - 0
     - yes, 2.78 ns
   * - ff_1v26_m40c
     - 50.82%
     - 49.19%
     - 33.16%
     - 66.88%
     - 0
     - yes, 2.68 ns
   * - ss_1v14_m40c
     - 58.97%
     - 40.99%
     - 23.02%
     - 75.55%
     - 0
     - yes, 3.50 ns
   * - ff_1v14_125c
     - 51.89%
     - 48.65%
     - 32.62%
     - 67.94%
     - 0
     - yes, 2.92 ns
   * - ss_1v14_125c_bcs
     - 54.63%
     - 46.01%
     - 29.21%
     - 71.06%
     - 0
     - yes, 3.53 ns
   * - ff_1v26_m40c_wcs
     - 53.98%
     - 45.63%
     - 29.59%
     - 70.01%
     - 0
     - yes, 2.71 ns
   * - ff_1v26_125c
     - 51.06%
     - 49.39%
     - 33.30%
     - 67.08%
     - 0
     - yes, 2.75 ns
   * - ff_1v20_85c
     - 51.37%
     - 48.88%
     - 32.82%
     - 67.41%
     - 0
     - yes, 2.81 ns

The span covers 42 to 58% at all nine corners, with at least 0.61% to spare (ff_1v26_125c at 58% and code 0), and
ckp runs in every end case. The corner with the least gain is ff_1v26_m40c, with 0.82% to spare at each end, and
those with the most are the slow ones, where the steps are largest. After rst the power-up case runs at the
58%/255 end case's duty, because the register loads 255 again from the pins. A variant with the base load at 16
units (10 on stage 7) stepped by at most 2.52 ps at ss_1v14_m40c in the probe but narrowed the span at the fast
corners, and was not run at all nine.
