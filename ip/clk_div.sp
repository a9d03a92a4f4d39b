.subckt clk_div ckp ckn rst c625p c625n c312p c312n vdd vss
* junction areas and perimeters are left at zero, so the kit computes its pre-layout estimate from w and ng

* reset synchroniser
* rst clears both stages at once and is released two rising edges of ckp later, so the counter
* always leaves reset on a known edge whatever the phase of rst
xsync1 vdd ckp ckn rst sync1 sync1_b vdd vss clk_div_flop
xsync2 sync1 ckp ckn rst sync2 sync2_b vdd vss clk_div_flop
xm1 clear sync2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives four nor gates
xm2 clear sync2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges

* divide by 2
xhalf half_b ckp ckn clear half half_b vdd vss clk_div_flop

* divide by 4, toggles when half is high
xm3 toggle_p quarter vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm4 toggle half_b toggle_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm5 toggle half toggle_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xm6 toggle_n quarter vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xm7 hold_p quarter_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm8 toggle half hold_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos, stacked
xm9 toggle half_b hold_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xm10 hold_n quarter_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one latch input to drive
xquarter toggle ckp ckn clear quarter quarter_b vdd vss clk_div_flop

* complementary outputs
xout625 half half_b c625p c625n vdd vss clk_div_buffer
xout312 quarter quarter_b c312p c312n vdd vss clk_div_buffer
.ends clk_div

.subckt clk_div_flop d ckp ckn clear q q_b vdd vss
xmaster d ckn ckp clear master master_b vdd vss clk_div_latch
xslave master ckp ckn clear q q_b vdd vss clk_div_latch
.ends clk_div_flop

.subckt clk_div_latch d en enb clear q store vdd vss
* input stage, open while en is high
xm1 in_p d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges
xm2 store enb in_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos for equal edges
xm3 store en in_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on the clock
xm4 in_n d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on the clock

* output nor, low while clear is high
xm5 nor_p clear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, four times the nmos
xm6 q store nor_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, four times the nmos
xm7 q store vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the keeper, the next latch and a buffer
xm8 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the other nmos

* keeper, closed while en is low
xm9 keep_p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm10 store en keep_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm11 store enb keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
xm12 keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
.ends clk_div_latch

.subckt clk_div_buffer q q_b outp outn vdd vss
* first stage
xm1 outp_b q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout 4 into the last stage
xm2 outp_b q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm3 outn_b q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout 4 into the last stage
xm4 outn_b q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges

* cross-coupled pair
* q_b leads q by one nor delay, and the pair pulls the two halves together so that the outputs
* cross within a few ps of each other
xm5 outp_b outn_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the first stage
xm6 outp_b outn_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ half the first stage
xm7 outn_b outp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the first stage
xm8 outn_b outp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ half the first stage

* last stage
xm9 outp outp_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 150 ff of latch clocks and wire in 100 ps at ss
xm10 outp outp_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the nmos for equal edges
xm11 outn outn_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 150 ff of latch clocks and wire in 100 ps at ss
xm12 outn outn_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the nmos for equal edges
.ends clk_div_buffer
