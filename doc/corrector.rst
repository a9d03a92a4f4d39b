Duty-cycle corrector
====================

The corrector (dcc) takes the receiver's 1.25 GHz clock ck and drives the complementary clock ckp and ckn. An
8-bit code moves the rising edge of ckp, and ckp's duty rises with the code. The falling edge of ckp is not moved by
the code, and the code register loads on it. ckn is the complement of ckp edge by edge, so that the high time of
ckn equals the low time of ckp. The code acts through switched capacitors and no analog bias. rst, the clock path's reset, clears the register to code
128 at once.

Edge chain
----------

The chain holds eight identical stages. A stage inverts its input and delays only the edge that its output makes
rising. While the input is high, a pmos holds the stage's ramp node at the supply. When the input falls, the ramp
discharges through an nmos and a 380 ohm rppd resistor into the capacitors that are switched onto it, and the
output rises once the ramp crosses the threshold of a small inverter. When the input rises, a nand takes the output
low, and the ramp is recharged. The capacitors therefore move only the slow edge of each stage. The nand's other
input comes through two inverters, so that the fast edge takes about as long as the slow edge of a stage with no
capacitor switched on.

The odd stages delay the falling edge of ckp and the even stages its rising edge. Each even stage carries 64
switched units of the code, and each odd stage 64 units fixed in the state that they have at code 128. At code 128
the two halves of the chain are alike, and the fixed delays of all stages cancel between them. The receiver and the
output stage still leave ckp about 1% below the input duty at code 128, near 15 units at every corner, and a centre
trim of 17 fixed units on stages 5 and 7 takes it back.

The code's units are distributed so that no stage holds more than 64. Stage 2 carries bit 6, stage 4 bits 0 to 5
and one open unit, and stages 6 and 8 half of bit 7 each. Stages 1 and 3 carry 64 units switched on, as bit 6 and
bits 0 to 5 at code 128, and stages 5 and 7 carry 64 open units as bit 7. At the end codes one phase of the clock
inside the chain narrows by one stage's capacitors before the next stage gives it back. With the stages that carry
units at code 128 placed early and apart, the narrowest phase inside the chain stays near that at the output.

Ramp capacitors
---------------

A unit is the smallest mim capacitor, 1.2 um square (2.2 fF), and its switch is a 0.5 um nmos between the
capacitor's lower plate and ground. An open unit loads the ramp only through the switch's junction in series with
the capacitor. All units of a bit are one instance with a multiplier, so the weights are exact in the schematic.
The step of a code is about the ramp resistance times one unit, on average 1.15 ps of ckp's high time at
ss_1v14_m40c and 0.53 ps at ff_1v26_125c. The
resistor is the larger part of the ramp resistance, because the kit's rppd and mim capacitors vary by 10% each, less
than the nmos. The gain still differs by about 2.2 to 1 between ss_1v14_m40c and ff_1v26_125c, which leaves little room to
meet the span at the fast hot corners and the step at the slow ones together.

Code register
-------------

Eight flip-flops load the code on the rising edge of ckn, which is the falling edge of ckp. One local clock driver
serves all eight, and ckp carries a dummy of its input. rst clears the flip-flops through a nor in the master and
one in the slave, so the register holds code 128 while rst is high, whatever the clock does. Bit 7 is stored
inverted so that a cleared register holds code 128. A flip-flop's output is high while its bit is clear, and it
drives the gates of that bit's switches, so the units are on at code 0 and the duty is lowest there.

A code step that lands while an edge is in a ramp moves that edge part of the way, because the ramp's slope changes
and never reverses. An edge can also pass a stage after the new code there and before the new code in a later
stage. The bench's code-step transient with the divider checks that no edge is lost.

Complement
----------

An inverter and a pass gate split the buffered chain output into two phases a few picoseconds apart. Two
cross-coupled pairs follow, one on the predriver outputs bp and bn at two thirds of their drive and one on ckp and
ckn at half of theirs. Neither side of a pair can move far before the other, so each edge of ckn is made together
with the opposite edge of ckp, whatever the split leaves between them. The output pmos of 25.5 um against the nmos
of 12 um puts the pair's crossing near vdd/2, the level at which the 2:1 stages switch and the bench measures.

The complement skew is (ckn rise less ckp fall) less (ckn fall less ckp rise), which equals ckp's low time less
ckn's high time. It is zero for an exact complement, and the detector then balances the averages of ckp and ckn
with ckp at 50%.

Testbench
---------

The corrector testbench feeds the receiver at 1.25 GHz through 50 ohm and 150 fF with 40 ps edges, drives the
code pins and rst through logic buffers, and loads ckp and ckn with 80 fF each. rst is released 2.05 ns into each
transient. Every figure below comes from one transient per group in which the input duty or the code changes every
few cycles. Each step is held six cycles and measured over its last two, because ckp shows a new code and a new
input duty about three cycles after the pins change.

The span is the range of input duty, searched in 1% steps from 50% down to 40% and up to 60%, over which code 0
gives less than 50% and code 255 more than 50%. Code 255 is taken on the low side and code 0 on the high side.
Code 0 on the low side and code 255 on the high side are taken at 50% input, where they are further from 50% than
at any input duty on that side.

The duty table holds each of codes 0, 128 and 255 at 42%, 45% and 58% input. The complement skew is measured in
each of those nine windows, and the bench prints the largest in magnitude with its sign, the two crossing delays of
ckn after ckp that make it, and the input duty and code where it occurs.

The step is the largest change of the even-odd difference (high time less low time of ckp) between neighbouring
codes at 50% input. It is taken over codes 0 to 8 and over the pairs across the carries of bits 4, 5, 6 and 7,
across a second carry of bit 6 (191 to 192) and at 254 to 255, so that every carry and every move of units from one
stage to another is crossed at least once. The duty must not fall between any two of these codes in order.

A last transient at 45% input steps the code across the mid-scale carry and both ends at eight phases of the cycle
with the divider on ckp and ckn. It counts irregular periods of ckp and of the divider's c625p and gives the
narrowest pulse of ckp. It also gives the periods that each step takes to settle, counted from the register's load
to the first period of ckp from which the mean of ckp less ckn stays within 0.25 mV of its value in the step's last
period.

The short mode (``--ends``) runs in a few CPU minutes a corner and prints five figures. One transient holds code
255 at 42% input, code 0 at 58%, code 0 at 42% and code 255 at 58%, eight cycles each. It prints the duty of the first
two and counts the cases in which ckp stops or loses a pulse after the code has loaded. A second transient with
the divider powers up with the code pins at 255 and a 58% input and rst low, so that the register loads code 255.
After eight cycles rst is high for six cycles and then falls, with the pins still at 255. The bench prints whether
ckp and c312p run regularly after rst falls and the time from rst's fall to c312p's first edge.

Results
-------

The figures below are from the schematic with junction areas and estimated wire loads. The first table is from one
run of the corrector bench at each corner named (``signoff sim benches/design.toml corrector --corner NAME`` for the
locked corners, ``signoff sim benches/crossed.toml corrector --corner NAME`` for the crossed ones, with ``--out``
where two ran at once). The run at ff_1v26_125c used the bench of commit 43b2a97, whose code steps settled four
cycles where the bench now gives five. ff_1v26_m40c and the other crossed corners were not run with the full bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span of input duty
     - Largest step of even-odd
     - Monotonic
     - Complement skew
     - Narrowest ckp pulse in the code steps
   * - tt_1v20_25c
     - 40 to 60%
     - 3.57 ps (codes 127 to 128)
     - yes
     - 0.62 ps
     - 248 ps, no edge missing
   * - ss_1v14_125c
     - 40 to 60%
     - 12.95 ps (codes 63 to 64)
     - no
     - -0.41 ps
     - 225 ps, no edge missing
   * - ss_1v14_m40c
     - 40 to 60%
     - 12.96 ps (codes 63 to 64)
     - no
     - 1.38 ps
     - 205 ps, no edge missing
   * - ff_1v26_125c
     - 42 to 58%
     - 2.06 ps (codes 191 to 192)
     - yes
     - -2.91 ps
     - 278 ps, no edge missing

The step and the monotonicity are not met at the slow corners. At the carry from 63 to 64 the 64 units of bit 6
leave stage 2 and 63 units of bits 0 to 5 arrive on stage 4, and the two stages' gains differ by about a tenth at ss,
so the duty falls by 6.5 ps of high time across that carry. At tt the carry from 127 to 128, which moves units from
stages 2 and 4 to stages 6 and 8, gives 3.57 ps. Two rearrangements were tried in short transients and are not in
the schematic. With each bit spread over the four even stages the carries were smooth, but the range above code
128 fell to two thirds of that below it, because a stage's delay grows faster than its capacitance, and ff_1v26_125c
no longer squared a 42% input. With half of each bit on the odd stages the range was symmetric and the largest step
at ss_1v14_m40c was 2.18 ps, but bits 0 to 2 were not monotonic (-1.0 ps from 3 to 4) and the span at
ff_1v26_125c was 44 to 56%.

With ckp's edges at 80 fF, ckp at code 255 and a 58% input has its shortest low phase, 171 ps at ss_1v14_m40c
(78.7% duty), and no code stopped ckp in any run. The settle figure of the code-step transient was five periods
at every corner run, but the steps there hold only five periods after the load, so it is bounded by the transient
and does not show how soon a step settles. In the power-up transient at tt the high time of ckp moved from code
255's to code 128's over two periods after rst rose.

The short mode's figures are in the second table (``signoff sim CONFIG corrector_ends --corner NAME`` with a
configuration that adds the bench ``python3 benches/corrector.py --ends`` to benches/design.toml or
benches/crossed.toml).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 255, 42% input
     - Code 0, 58% input
     - Stopped runs
     - Power-up recovered
     - rst to clk312
   * - tt_1v20_25c
     - 54.53%
     - 45.87%
     - 0
     - yes
     - 2.57 ns
   * - ss_1v14_125c
     - 56.89%
     - 43.58%
     - 0
     - yes
     - 3.21 ns
   * - ff_1v26_m40c
     - 52.04%
     - 48.68%
     - 0
     - yes
     - 2.93 ns
   * - ss_1v14_m40c
     - 60.06%
     - 40.73%
     - 0
     - yes
     - 3.14 ns
   * - ff_1v14_125c
     - 50.13%
     - 49.08%
     - 0
     - yes
     - 3.23 ns
   * - ff_1v26_125c
     - 50.33%
     - 49.47%
     - 0
     - yes
     - 3.01 ns
   * - ff_1v20_85c
     - 50.74%
     - 49.09%
     - 0
     - yes
     - 3.09 ns
   * - ss_1v14_125c_bcs
     - 49.45%
     - 47.88%
     - 0
     - yes
     - 3.20 ns
   * - ff_1v26_m40c_wcs
     - 58.54%
     - 44.00%
     - 0
     - yes
     - 2.94 ns
