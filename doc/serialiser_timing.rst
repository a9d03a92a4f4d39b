Serialiser timing
=================

The serialiser turns one byte per cycle of c312p (3.2 ns) into the 2.5 Gb/s stream main and the post-cursor stream
post, which is main one UI late. It is a tree of latch_mux cells and one retimer. Four latch_mux cells form the 8:4
stage on c312p and c312n, two the 4:2 stage on c625p and c625n, and one the main 2:1 stage on the corrected 1.25 GHz
clock ckp and ckn. The post 2:1 stage is a latch_mux_post cell behind the half-UI retimer, on the same clock. clk_div
makes c625 and c312 from ckp and sits outside the serialiser level. Every latch is static CMOS: a clocked-inverter
input stage, an output inverter and a clocked keeper.

Half-rate cells
---------------

On the rising edge of its ckp pin, latch_mux captures d0 and d1 in two flip-flops. Output q carries d0 while ckp is
low and d1 during the following high phase, after d1 has passed a latch that is open while ckp is low. q_odd is the
output of that latch. It changes after the falling edge of ckp and holds the odd bit until the next falling edge. The
clock devices of the output mux sit next to q, so every edge of q follows a crossing of ckp and ckn by one stage
delay. The parameter drive sets the size of the mux. It is 3 in both 2:1 cells, which drive five segment selects
(35 fF), and 1 in the 8:4 and 4:2 cells, which drive one flip-flop.

latch_mux_post is latch_mux without the flip-flop on d0, and latch_mux is built as its even flip-flop followed by a
latch_mux_post. The d0 of latch_mux_post drives the mux's data driver directly, so it must already be held through
the low phase of ckp.

The retimer is one latch of the same kind, open while ckp is high. Its input stage is twice the width of a
latch_mux latch's, and its output inverter drives the post mux's data driver at a fanout of one, because its path
to the post mux has one high phase.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Port
     - Function
   * - d0
     - latch_mux: bit sent first, captured on the rising edge of ckp and sent while ckp is low. latch_mux_post: bit
       sent while ckp is low, taken as it is
   * - d1
     - Bit sent second, captured on the rising edge of ckp and sent during the next high phase
   * - ckp, ckn
     - Complementary clock at half the output bit rate
   * - q
     - Serial output
   * - q_odd
     - Odd latch output, the d1 bit from the falling edge of ckp to the next falling edge
   * - retimer d, q
     - Input, taken while ckp is high, and output, held from the falling edge of ckp to the next rising edge

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 12 24 12 26 26

   * - Stage
     - Inputs
     - ckp, ckn pins
     - Capture edge
     - Output
   * - 8:4
     - (b0, b4) (b2, b6) (b1, b5) (b3, b7)
     - c312n, c312p
     - Falling edge of c312p
     - First bit while c312p is high, second while it is low
   * - 4:2
     - even: (b0/b4, b2/b6); odd: (b1/b5, b3/b7)
     - c625p, c625n
     - Rising edge of c625p
     - even carries b0 b2 b4 b6 and odd b1 b3 b5 b7, 800 ps each
   * - Main 2:1
     - (even, odd)
     - ckp, ckn
     - Rising edge of ckp; the odd latch passes its bit on the falling edge
     - main carries b0 to b7, even bits while ckp is low. main_odd carries the odd bit from the falling edge
   * - Retimer
     - main_odd
     - ckp, ckn
     - Open while ckp is high, holds from the falling edge of ckp
     - retimed carries the odd bit from the rising edge after main_odd took it to the next rising edge
   * - Post 2:1
     - (retimed, even)
     - ckp, ckn
     - Rising edge of ckp for even, as in the main 2:1, then a latch open while ckp is low. None for retimed
     - post carries retimed while ckp is low and the held even bit while ckp is high

In each half period post sends the bit that main sent in the half period before. While ckp is high, main sends the
odd bit and the retimer takes the same bit from the main cell's odd latch. While ckp is low, the post mux sends it
and main sends the next even bit. The post cell's even side captures the main cell's even input on the same rising
edge as the main flip-flop and sends it in the high phase after main did. Both bits are therefore timed by ckp
alone, and the lag of post behind main does not depend on the delay of the divider or of the 4:2 stage. Post and
main switch on the same crossings of ckp and ckn, so each post edge falls on main's next edge. At a duty of 42%,
post's copy of an odd bit starts 336 ps after main's and that of an even bit 464 ps after.

Three paths bound the duty of ckp. The retimer path (odd latch, retimer, mux data driver) has one high phase. The
retimer opens on the rising edge, its output crosses two gate delays later, and the post mux needs it
mux_sample_ps before the falling edge (post_setup_slack_ps). The main cell's even flip-flop, captured on the
rising edge and sent from the falling edge, has the high phase as well (main_even_slack_ps). Each odd latch, open
from the falling edge and sent from the rising edge, has the low phase (main_odd_slack_ps and post_even_slack_ps).
The retimer closes on the falling edge on which the odd latch opens, so it must hold against that latch at the fast
corner (retimer_hold_slack_ps).

Byte path
---------

The table follows one byte. Times are nominal clock times after R0, the rising edge of ckp on which c312p falls and
the 8:4 stage captures the byte, at 50% duty. Each output follows its clock edge by that edge's delay. The logic
launches the byte on the rising edge of c312p 1.6 ns before R0.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Stage
     - Capture edges after R0
     - Bits out, after R0
   * - 8:4
     - 0 (c312p falls)
     - b0, b2, b1, b3 from 1.6 to 3.2 ns, then b4, b6, b5, b7 to 4.8 ns
   * - 4:2
     - 2.4 and 4.0 ns (c625p rises)
     - even: b0 b2 b4 b6 and odd: b1 b3 b5 b7, 800 ps each from 3.2 ns
   * - Main 2:1
     - 4.0, 4.8, 5.6 and 6.4 ns (ckp rises)
     - main: b0 to b7, 400 ps each from 4.4 ns; main_odd: b1 b3 b5 b7, 800 ps each from 4.4 ns
   * - Retimer
     - Open from 4.8, 5.6, 6.4 and 7.2 ns (ckp rises), closed from 5.2, 6.0, 6.8 and 7.6 ns (ckp falls)
     - retimed: b1 b3 b5 b7, 800 ps each from 4.8 ns
   * - Post 2:1
     - 4.0, 4.8, 5.6 and 6.4 ns (ckp rises) for the even side
     - post: b7 of the byte before, then b0 to b6, 400 ps each from 4.4 ns

b0 therefore leaves main on the falling edge of ckp 4.4 ns (11 UI) after R0. The latency from the crossing of the
capturing c312p edge to the start of b0 at main is 4.4 ns less the divider delay plus the delay from ckp to main
(ser_latency_ps below).

The main flip-flops capture the 4:2 outputs on the same rising edge of ckp that toggles c625p, so each bit is
captured 800 ps after it was launched, just before the next one arrives. The setup slack is 800 ps less the divider
and 4:2 delays and the flip-flop's sampling point, and the hold slack is those delays plus the sampling point. The
post cell's flip-flop takes the same input on the same edge.

Divider
-------

clk_div counts on every rising edge of ckp. c625p toggles on each one, and c312p toggles on those on which c625p
falls, so every edge of c312p coincides with a falling edge of c625p. c625n and c312n are the complements, made by an
inverter path and a matched pass-gate path with a weak cross-coupled pair.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Output
     - Toggles on
     - After reset
   * - c625p
     - Every rising edge of ckp
     - Low while rst is high; first rises on the 3rd rising edge of ckp after rst falls
   * - c312p
     - Rising edges of ckp on which c625p falls
     - Low while rst is high; first rises on the 4th rising edge of ckp after rst falls
   * - c625n, c312n
     - As their complements
     - High while rst is high

rst is asynchronous and comes from logic on the lane supply. While it is high, every flip-flop of clk_div is
cleared, whether ckp runs or not. When it falls, a two-stage synchroniser on the rising edge of ckp releases the
counter two edges later. A fall of rst less than about 40 ps before a rising edge of ckp is seen one edge later
(schematic, clk_div with its clock loads and rst moved in 10 ps steps, 25 ps at tt and 40 ps at ss, found while
designing clk_div and not repeated by a bench). This delays
both outputs by one ckp period but never changes their phase to each other or to ckp, so the byte order
is the same in every run.

Bench
-----

benches/serialiser.sh runs clk_div and the serialiser level at one corner and one duty of ckp, 50% unless the row
sets SIGNOFF_DUTY. ckp and ckn come from two kit-device inverters each through 85 ohm and 10 fF of wire, as from the
corrector's output stage. rst is released after four cycles. 18 bytes of PRBS7 (b0 first) reach the byte
pins through two kit-device inverters each, 0.8 ns after the clock edge that raises c312p, as the logic launches
them. main and post each carry 20 fF and a 15 fF cparasitic. The bench samples main and post at the centre of every
UI after the first two bytes and finds the latency at which main matches the bytes sent, with no inversion allowed.
It compares each bit of post with the bit of main one UI earlier, and each crossing of post with the time at which
main would cross on the next crossing of ckp and ckn.

Each slack pairs a data crossing with the clock edge that launched it, the last such edge before the crossing,
and then with the next capture edge after that launch edge, so a crossing that comes after its capture edge gives
a negative slack. A 2:1 input is paired with the crossing of c625p and c625n before it and that crossing with the
rising edge of ckp before it. Three sampling points come from short decks in which one copy of a stage sees a data
edge at an offset from its clock edge, found by seven halvings for both data polarities at once. The flip-flop takes
its data if its output has the new value at the next falling edge, the retimer if its output still has it at the
next rising edge, and the post mux if its output crosses no more than 10 ps later than with early data.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ser_bits
     - Bits of main compared with the bytes sent
   * - main_errors
     - Bits of main that differ from the bytes sent at the best latency
   * - post_errors
     - Bits of post that differ from main one UI earlier
   * - main_stray_edges, post_stray_edges
     - Crossings of main or post more than a quarter UI from every crossing of ckp and ckn delayed by
       clk_to_main_ps, which a runt late in a UI gives although the sample at its centre is right
   * - clock_duty_pct
     - Duty of ckp at the cells, from the crossings of ckp and ckn
   * - post_lag_error_ps, post_lag_signed_ps
     - Largest departure of post's crossing from main's next crossing, over every transition of main, as a
       magnitude and signed (positive when post is late)
   * - clk_to_main_ps
     - Mean delay from a crossing of ckp and ckn to the crossing of main at half the supply
   * - ser_latency_ps
     - Mean delay from the falling crossing of c312p that captures a byte to the start of b0 at main
   * - ser_power_mw, div_power_mw
     - Mean supply power of the serialiser level and of clk_div over the compared bits
   * - div_delay_ps
     - Largest delay from the rising crossing of ckp and ckn to an edge of c625p or c312p
   * - div_skew_ps
     - Largest crossing time difference between c625p and c625n, or c312p and c312n
   * - flop_sample_ps, retimer_sample_ps, mux_sample_ps
     - Latest data crossing before the clock crossing that the 2:1 flip-flop, the retimer or the post mux still
       takes, worse of the two data polarities
   * - main_setup_slack_ps, main_hold_slack_ps
     - Margin of the 4:2 outputs against the sampling point of the 2:1 flip-flops, main and post
   * - main_even_slack_ps
     - Margin of the main even flip-flop's output against the mux's sampling point at the falling edge that selects
       it
   * - main_odd_slack_ps, post_even_slack_ps
     - Margin of the main and post odd latches' outputs against the mux's sampling point at the rising edge that
       selects them
   * - retimer_setup_slack_ps, retimer_hold_slack_ps
     - Margin of main_odd against the retimer's sampling point at its closing edge, the next one and the one on
       which main_odd was launched
   * - post_setup_slack_ps
     - Margin of the retimer's output against the mux's sampling point at the falling edge on which the post mux
       selects it
   * - slack_min_ps
     - Smallest of the eight slacks

Setup slacks use the earlier of the two polarities' sampling points and hold slacks the later. The mux's sampling
point is found for the falling edge and applied to both edges, because its two sides are the same circuit on swapped
clocks.

Results
-------

The figures below come from the schematic (junction areas from the kit's pre-layout estimate, estimated wire loads),
by the serialiser bench at each corner and duty of ckp, as make serialiser runs it (signoff sim on the serialiser
bench with --corner and --at duty). A run took 2.7 to 3.6 minutes, eight at a time on eight cores, which bounds
its CPU time.

.. list-table:: Bits, errors and crossings
   :header-rows: 1

   * - Run
     - ser_bits
     - main_errors
     - post_errors
     - main_stray_edges
     - post_stray_edges
     - clock_duty_pct
     - post_lag_signed_ps
   * - tt_1v20_25c, 42%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 42.02
     - 4.66
   * - tt_1v20_25c, 50%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 50.02
     - 4.9
   * - tt_1v20_25c, 58%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 58.02
     - 4.84
   * - ss_1v14_125c, 42%
     - 133
     - 0
     - 0
     - 0
     - 0
     - 42.02
     - 5.4
   * - ss_1v14_125c, 50%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 50.02
     - 5.38
   * - ss_1v14_125c, 58%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 58.03
     - 5.73
   * - ff_1v26_m40c, 42%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 42.02
     - 3.81
   * - ff_1v26_m40c, 50%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 50.01
     - 3.36
   * - ff_1v26_m40c, 58%
     - 134
     - 0
     - 0
     - 0
     - 0
     - 58.01
     - 3.36

.. list-table:: Delays and sampling points in ps
   :header-rows: 1

   * - Run
     - clk_to_main_ps
     - ser_latency_ps
     - div_delay_ps
     - flop_sample_ps
     - retimer_sample_ps
     - mux_sample_ps
   * - tt_1v20_25c, 42%
     - 54.63
     - 4082.4
     - 311.6
     - 110.6
     - 94.2
     - 51.9
   * - tt_1v20_25c, 50%
     - 54.63
     - 4145.9
     - 312
     - 110.6
     - 93.8
     - 51.5
   * - tt_1v20_25c, 58%
     - 54.61
     - 4209.7
     - 312
     - 110.7
     - 93.5
     - 51.2
   * - ss_1v14_125c, 42%
     - 77.61
     - 3987.4
     - 430.3
     - 153.5
     - 131
     - 74.4
   * - ss_1v14_125c, 50%
     - 77.7
     - 4051.1
     - 430.6
     - 153.7
     - 131.2
     - 73.3
   * - ss_1v14_125c, 58%
     - 77.8
     - 4114.7
     - 431.4
     - 153.8
     - 131
     - 73.1
   * - ff_1v26_m40c, 42%
     - 39.35
     - 4150.5
     - 227.1
     - 79.8
     - 68.2
     - 33
   * - ff_1v26_m40c, 50%
     - 39.39
     - 4214.4
     - 227.6
     - 79.8
     - 68.1
     - 33
   * - ff_1v26_m40c, 58%
     - 39.41
     - 4278.4
     - 227.6
     - 79.8
     - 68.1
     - 33

.. list-table:: Slacks in ps
   :header-rows: 1

   * - Run
     - main_setup_slack_ps
     - main_hold_slack_ps
     - main_even_slack_ps
     - main_odd_slack_ps
     - retimer_setup_slack_ps
     - retimer_hold_slack_ps
     - post_setup_slack_ps
     - post_even_slack_ps
     - slack_min_ps
   * - tt_1v20_25c, 42%
     - 329.8
     - 384.1
     - 167.1
     - 281.1
     - 574.6
     - 165.1
     - 188.8
     - 299.7
     - 165.1
   * - tt_1v20_25c, 50%
     - 330.4
     - 385.1
     - 231.2
     - 217.2
     - 574.8
     - 164.5
     - 253.1
     - 235.9
     - 164.5
   * - tt_1v20_25c, 58%
     - 329
     - 385.8
     - 295.5
     - 153.8
     - 575.6
     - 164.5
     - 317.4
     - 171.8
     - 153.8
   * - ss_1v14_125c, 42%
     - 149.6
     - 548.5
     - 101.8
     - 211
     - 490.4
     - 229.9
     - 131.9
     - 233.6
     - 101.8
   * - ss_1v14_125c, 50%
     - 149.8
     - 546.3
     - 166.5
     - 148.4
     - 490.2
     - 232.1
     - 196.7
     - 171.6
     - 148.4
   * - ss_1v14_125c, 58%
     - 149.3
     - 546.7
     - 230.3
     - 84.4
     - 490
     - 231.4
     - 259.8
     - 108.8
     - 84.4
   * - ff_1v26_m40c, 42%
     - 460.2
     - 289.8
     - 217.2
     - 334.4
     - 635.2
     - 123.7
     - 233.8
     - 348
     - 123.7
   * - ff_1v26_m40c, 50%
     - 459
     - 290.2
     - 280.9
     - 270.9
     - 635.6
     - 123.2
     - 297.6
     - 283.7
     - 123.2
   * - ff_1v26_m40c, 58%
     - 459.2
     - 289.8
     - 344.7
     - 205.7
     - 634.6
     - 123.2
     - 362.4
     - 219.6
     - 123.2

.. list-table:: Power and divider skew
   :header-rows: 1

   * - Run
     - ser_power_mw
     - div_power_mw
     - div_skew_ps
   * - tt_1v20_25c, 42%
     - 0.537
     - 0.389
     - 9.1
   * - tt_1v20_25c, 50%
     - 0.535
     - 0.39
     - 8.5
   * - tt_1v20_25c, 58%
     - 0.536
     - 0.391
     - 8.7
   * - ss_1v14_125c, 42%
     - 0.485
     - 0.348
     - 10.3
   * - ss_1v14_125c, 50%
     - 0.485
     - 0.346
     - 9
   * - ss_1v14_125c, 58%
     - 0.483
     - 0.346
     - 9.5
   * - ff_1v26_m40c, 42%
     - 0.601
     - 0.442
     - 6.7
   * - ff_1v26_m40c, 50%
     - 0.602
     - 0.442
     - 6.8
   * - ff_1v26_m40c, 58%
     - 0.602
     - 0.443
     - 6.7

Both streams are free of errors and of stray crossings, and every slack is positive, at the three corners and the
three duties. Post's largest departure from main's next crossing is 5.73 ps (ss, 58%). The smallest slack is that of
the main cell's odd latch at ss and 58% (main_odd_slack_ps, 84.4 ps), then that of the main even flip-flop at ss and
42% (main_even_slack_ps, 101.8 ps). The retimer path keeps 131.9 ps at ss and 42%. Its output crosses about 130 ps
after the rising edge and the post mux needs it 74 ps before the falling edge, so the path takes about 204 ps of the
336 ps high phase, and a 40% duty would leave it about 116 ps. The retimer holds against the odd latch by 123 ps at
ff. The clock-to-output delay of the 2:1 stages at ss (clk_to_main_ps, 78 ps) is inside the 120 ps budget of the
plan.

Three more runs at ss, by the same bench before it counted stray crossings, with --corner ss_1v14_125c and --at
duty=0.32, 0.66 and 0.7 (schematic), find the ends of the duty range. At 32% every slack is still positive, the
smallest being main_even_slack_ps at 26.6 ps, with post_setup_slack_ps at 56.6 ps. At 66% the smallest is
main_odd_slack_ps at 21.2 ps, with post_even_slack_ps at 45.3 ps. At 70% main_odd_slack_ps is -18.1 ps and
post_even_slack_ps 6.8 ps, while both streams are still free of errors, because a slack of zero allows only 10 ps of
push-out at the mux. The post stream therefore lasts as far as main at both ends of the range. With the post flip-
flop that the retimer replaces, post failed from about 60% duty at ss while main still worked (Design review of the
lane plan, Review of the built lane, finding 14).
