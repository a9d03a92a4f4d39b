.subckt clk_div ckp ckn rst c625p c625n c312p c312n vdd vss
* junction areas and perimeters are left at zero, so the kit computes its pre-layout estimate from w and ng

* reset synchroniser
* rst clears every flip-flop at once and is released two rising edges of ckp later, so the
* counter leaves reset on a known edge whatever the phase of rst
xm1 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two slave pull-ups to drive
xm2 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges
xsync1 vdd ckp ckn rst rst_b sync1 sync1_b vdd vss clk_div_flop
xsync2 sync1 ckp ckn rst rst_b sync2 sync2_b vdd vss clk_div_flop
xm3 clear sync2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two master nor gates to drive
xm4 clear sync2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges

* divide by 2
xhalf half_b ckp ckn clear sync2 half half_b vdd vss clk_div_flop

* divide by 4, toggles when half is high
xm5 toggle_p quarter vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm6 toggle half_b toggle_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm7 toggle half toggle_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xm8 toggle_n quarter vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xm9 hold_p quarter_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm10 toggle half hold_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm11 toggle half_b hold_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xm12 hold_n quarter_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xquarter toggle ckp ckn clear sync2 quarter quarter_b vdd vss clk_div_flop

* complementary outputs
xout625 half half_b c625p c625n vdd vss clk_div_buffer
xout312 quarter quarter_b c312p c312n vdd vss clk_div_buffer
.ends clk_div

.subckt clk_div_flop d ckp ckn clear clear_b q store vdd vss
* master input, open while ckp is low
xm1 master_in_p d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges
xm2 master_store ckp master_in_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges
xm3 master_store ckn master_in_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on the clock
xm4 master_in_n d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on the clock

* master nor, low while clear is high
xm5 master_nor_p clear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, four times the nmos
xm6 master master_store master_nor_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, four times the nmos
xm7 master master_store vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the slave input and the keeper
xm8 master clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the other nmos

* master keeper, closed while ckp is high
xm9 master_keep_p master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm10 master_store ckn master_keep_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm11 master_store ckp master_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
xm12 master_keep_n master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node

* slave input, open while ckp is high
xm13 slave_in_p master vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm14 store ckn slave_in_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm15 store ckp slave_in_n vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout 4 on the clock to output path
xm16 slave_in_n master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout 4 on the clock to output path

* slave clear
* the master already holds 0 while clear is high, so the open slave input agrees with this pull-up
xm17 store clear_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ overrides the slave keeper

* slave output
xm18 q store vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm19 q store vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives a buffer, the keeper and the toggle logic

* slave keeper, closed while ckp is low
xm20 slave_keep_p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm21 store ckp slave_keep_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm22 store ckn slave_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
xm23 slave_keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
.ends clk_div_flop

.subckt clk_div_buffer q q_b outp outn vdd vss
* true side, one inverter from q
xm1 true_b q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ matched to the complement side at ss
xm2 true_b q vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ twice the nmos for equal edges

* complement side, an inverter and a pass gate from q_b, which leads q by one stage
xm3 comp_a q_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ fanout 4 through the pass gate
xm4 comp_a q_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ twice the nmos for equal edges
xm5 comp_b vdd comp_a vss sg13_lv_nmos w=2u l=0.13u ng=1 $ under 5 ps of skew at ss
xm6 comp_b vss comp_a vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ under 5 ps of skew at ss

* cross-coupled pair
xm7 true_b comp_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, trims the skew left by the sizes
xm8 true_b comp_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, trims the skew left by the sizes
xm9 comp_b true_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, trims the skew left by the sizes
xm10 comp_b true_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, trims the skew left by the sizes

* last stage
xm11 outp true_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ four 8:4 cells and a clock buffer in 120 ps at ss
xm12 outp true_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the nmos for equal edges
xm13 outn comp_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ four 8:4 cells and a clock buffer in 120 ps at ss
xm14 outn comp_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the nmos for equal edges
.ends clk_div_buffer
