Serialiser timing
=================

The serialiser turns one byte per cycle of c312p (3.2 ns) into the 2.5 Gb/s stream main and the post-cursor stream
post, which is main delayed by exactly one UI (400 ps). It is a tree of eight latch_mux cells: four form the 8:4 stage
on c312p and c312n, two the 4:2 stage on c625p and c625n, and two the main and post 2:1 stages on the corrected
1.25 GHz clock ckp and ckn. clk_div makes c625 and c312 from ckp and sits outside the serialiser level. Every latch
is static CMOS: a clocked-inverter input stage, an output inverter and a clocked keeper.

Half-rate cell
--------------

On the rising edge of its ckp pin, latch_mux captures d0 and d1 in two flip-flops. Output q carries d0 while ckp is
low and d1 during the following high phase, after d1 has passed a latch that is open while ckp is low. q_odd is the
output of that latch. It changes after the falling edge of ckp and holds the odd bit until the next falling edge. The
clock devices of the output mux sit next to q, so every edge of q follows a crossing of ckp and ckn by one stage
delay. The parameter drive sets the size of the mux. It is 3 in both 2:1 cells, which drive five segment selects
(35 fF), and 1 in the 8:4 and 4:2 cells, which drive one flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Port
     - Function
   * - d0
     - Bit sent first, captured on the rising edge of ckp and sent while ckp is low
   * - d1
     - Bit sent second, captured on the same edge and sent during the next high phase of ckp
   * - ckp, ckn
     - Complementary clock at half the output bit rate
   * - q
     - Serial output
   * - q_odd
     - Odd latch output, the d1 bit from the falling edge of ckp to the next falling edge
   * - vdd, vss
     - Supply

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 12 26 14 22 26

   * - Stage
     - Cells (d0, d1)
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
     - Rising edge of ckp
     - main carries b0 to b7, even bits while ckp is low
   * - Post 2:1
     - (q_odd of the main 2:1, even)
     - ckp, ckn
     - Rising edge of ckp
     - post carries the previous odd bit while ckp is low and the even bit while ckp is high

The post 2:1 sends in each half period the bit that main sent in the half period before. Its first flip-flop samples
the main cell's odd latch on the rising edge of ckp, half a period after that latch has taken the odd bit, so the
master latch of this flip-flop is the half-UI retimer. Its second flip-flop captures the main cell's even input on
the same edge as the main flip-flop. Both bits are therefore timed by ckp alone, and the lag of post behind main does
not depend on the delay of the divider or of the 4:2 stage. A separate latch between q_odd and the post flip-flop
does not fit at ss (schematic, serialiser bench deck with its inner nets written out): q_odd settles 170 ps after
the falling edge of ckp, such a latch adds 150 ps, and the flip-flop samples 145 ps before the rising edge, which is
more than the 400 ps half period.

Byte path
---------

The table follows one byte. Times are nominal clock times after R0, the rising edge of ckp on which c312p falls and
the 8:4 stage captures the byte. Each output follows its clock edge by that edge's delay. The logic launches the
byte on the rising edge of c312p 1.6 ns before R0.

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
     - main: b0 to b7, 400 ps each from 4.4 ns
   * - Post 2:1
     - 4.0, 4.8, 5.6 and 6.4 ns (ckp rises)
     - post: b7 of the byte before, then b0 to b6, 400 ps each from 4.4 ns

b0 therefore leaves main on the falling edge of ckp 4.4 ns (11 UI) after R0. The latency from the crossing of the
capturing c312p edge to the start of b0 at main is 4.4 ns less the divider delay plus the delay from ckp to main
(ser_latency_ps below).

The main flip-flops capture the 4:2 outputs on the same rising edge of ckp that toggles c625p, so each bit is
captured 800 ps after it was launched, just before the next one arrives. The setup slack is 800 ps less the divider
and 4:2 delays and the flip-flop's sampling point; the hold slack is those delays plus the sampling point.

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
(schematic, clk_div with its clock loads and rst moved in 10 ps steps, 25 ps at tt and 40 ps at ss). This delays
both outputs by one ckp period but never changes their phase to each other or to ckp, so the byte order
is the same in every run.

Bench
-----

benches/serialiser.sh runs clk_div and the serialiser level at one corner. ckp and ckn come from two kit-device
inverters each through 85 ohm, with 20 to 80% edges of 42 ps at tt, 59 ps at ss and 32 ps at ff. rst is released
after four cycles. 36 bytes of PRBS7 (b0 first) are launched from sg13g2_dfrbp_1 flip-flops on their own supply,
clocked by c312p through an sg13g2_buf_2 as the root of the logic's clock tree, and buffered by sg13g2_buf_1. main
and post each carry 20 fF and a 15 fF cparasitic. The bench samples main and post at the centre of every UI after
the first two bytes and finds the latency at which main matches the bytes sent, with no inversion allowed. A second
deck sweeps the data edge of one 2:1 cell against ckp to find the flip-flop's sampling point.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - ser_bits
     - Bits of main compared with the bytes sent
   * - ser_order_errors
     - Bits of main that differ from the bytes sent at the best latency
   * - post_errors
     - Bits of post that differ from main one UI earlier
   * - post_lag_error_ps
     - Largest magnitude of post's crossing time less main's less 400 ps, over every transition of main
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
   * - flop_sample_ps
     - Latest data edge before the crossing of ckp and ckn that the 2:1 flip-flop still captures, worse of the
       two data polarities
   * - main_setup_slack_ps, main_hold_slack_ps
     - Margin of the 4:2 outputs against the sampling point of the 2:1 flip-flops
   * - post_setup_slack_ps
     - Margin of q_odd of the main 2:1 against the sampling point of the post flip-flop

Results
-------

From the schematic (junction areas from the kit's pre-layout estimate, estimated wire loads), benches/serialiser.sh
at each corner:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - ser_bits
     - 294
     - 294
     - 294
   * - ser_order_errors
     - 0
     - 0
     - 0
   * - post_errors
     - 0
     - 0
     - 0
   * - post_lag_error_ps
     - 4.45
     - 5.34
     - 3.37
   * - clk_to_main_ps
     - 54.43
     - 77.43
     - 39.03
   * - ser_latency_ps
     - 4145.5
     - 4050
     - 4215.3
   * - ser_power_mw
     - 0.538
     - 0.486
     - 0.606
   * - div_power_mw
     - 0.392
     - 0.348
     - 0.443
   * - div_delay_ps
     - 313.7
     - 433
     - 227.8
   * - div_skew_ps
     - 8.8
     - 10.3
     - 6.4
   * - flop_sample_ps
     - 105.1
     - 145.5
     - 74.1
   * - main_setup_slack_ps
     - 335.8
     - 158.7
     - 467.7
   * - main_hold_slack_ps
     - 400.8
     - 564.9
     - 294.3
   * - post_setup_slack_ps
     - 168.7
     - 82.2
     - 234.3

The smallest margin is the post flip-flop's setup slack at ss. The clock-to-output delay of the 2:1 stages at ss
(clk_to_main_ps) is inside the 120 ps budget of the plan.
