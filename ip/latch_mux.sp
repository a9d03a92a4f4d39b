.subckt latch_mux d0 d1 ckp ckn q q_odd vdd vss drive=3
* drive sets the size of the output mux, 3 in the 2:1 stages that drive the segment selects and 1 in
* the 8:4 and 4:2 stages, which drive one flip-flop and so keep their clock load small
* junction areas and perimeters are left at zero, so the kit computes its pre-layout estimate from w and ng

* even path, flip-flop on the rising edge of ckp
xeven_master d0 ckn ckp even_master vdd vss latch_mux_latch
xeven_slave even_master ckp ckn even vdd vss latch_mux_latch

xrest even d1 ckp ckn q q_odd vdd vss latch_mux_post drive={drive}

* clock wiring to the even flip-flop
xw1 ckp vss cparasitic c=1f $ 5 um of clock wire to two latches
xw2 ckn vss cparasitic c=1f $ 5 um of clock wire to two latches
.ends latch_mux

.subckt latch_mux_post d0 d1 ckp ckn q q_odd vdd vss drive=3
* the post-cursor 2:1, and latch_mux after its even flip-flop
* d0 must already be held through the low phase of ckp, so it drives the mux with no flip-flop; in the post
* 2:1 it comes from the half-UI retimer

* odd path, flip-flop then latch open while ckp is low
xodd_master d1 ckn ckp odd_master vdd vss latch_mux_latch
xodd_slave odd_master ckp ckn odd vdd vss latch_mux_latch
xodd_latch odd ckn ckp q_odd vdd vss latch_mux_latch

xoutput d0 q_odd ckp ckn q vdd vss latch_mux_output drive={drive}

* clock wiring across the cell
xw1 ckp vss cparasitic c=2f $ 10 um of clock wire to three latches and the mux
xw2 ckn vss cparasitic c=2f $ 10 um of clock wire to three latches and the mux
.ends latch_mux_post

.subckt latch_mux_output even odd ckp ckn q vdd vss drive=3
* data drivers
xm1 even_b even vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 3 into the mux data gates at drive 3
xm2 even_b even vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos for equal edges
xm3 odd_b odd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 3 into the mux data gates at drive 3
xm4 odd_b odd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos for equal edges

* output mux, even while ckp is low and odd while ckp is high
* the clock devices sit next to q, so a clock edge finds the inner nodes already settled and q
* follows the crossing of ckp and ckn with one stage of delay
xm5 even_p even_b vdd vdd sg13_lv_pmos w={4u*drive} l=0.13u ng={drive} $ drive 3 puts 35 ff under 120 ps at ss
xm6 q ckp even_p vdd sg13_lv_pmos w={4u*drive} l=0.13u ng={drive} $ as the data device in series
xm7 q ckn even_n vss sg13_lv_nmos w={2u*drive} l=0.13u ng={drive} $ half the pmos in series
xm8 even_n even_b vss vss sg13_lv_nmos w={2u*drive} l=0.13u ng={drive} $ half the pmos in series
xm9 odd_p odd_b vdd vdd sg13_lv_pmos w={4u*drive} l=0.13u ng={drive} $ as the even side
xm10 q ckn odd_p vdd sg13_lv_pmos w={4u*drive} l=0.13u ng={drive} $ as the even side
xm11 q ckp odd_n vss sg13_lv_nmos w={2u*drive} l=0.13u ng={drive} $ as the even side
xm12 odd_n odd_b vss vss sg13_lv_nmos w={2u*drive} l=0.13u ng={drive} $ as the even side
.ends latch_mux_output

.subckt latch_mux_latch d en enb q vdd vss
* input stage, open while en is high
xm1 in_p d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm2 store enb in_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm3 store en in_n vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the setup time at ss
xm4 in_n d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the setup time at ss

* output inverter
xm5 q store vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the nmos for equal edges
xm6 q store vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives the next latch or a mux driver

* keeper, closed while en is low
xm7 keep_p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm8 store en keep_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm9 store enb keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
xm10 keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
.ends latch_mux_latch
