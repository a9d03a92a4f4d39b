.subckt retimer d ckp ckn q vdd vss
* junction areas and perimeters are left at zero, so the kit computes its pre-layout estimate from w and ng

* input stage, open while ckp is low
xm1 in_p d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm2 store ckp in_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm3 store ckn in_n vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the budget of the post setup path at ss
xm4 in_n d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the budget of the post setup path at ss

* output inverter
xm5 q store vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xm6 q store vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one flip-flop and its wire

* keeper, closed while ckp is high
xm7 keep_p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm8 store ckn keep_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm9 store ckp keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
xm10 keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
.ends retimer
