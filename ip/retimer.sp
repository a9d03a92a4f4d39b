.subckt retimer d ckp ckn q vdd vss
* junction areas and perimeters are left at zero, so the kit computes its pre-layout estimate from w and ng

* input stage, open while ckp is high
xm1 in_p d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos for equal edges
xm2 store ckn in_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos for equal edges
xm3 store ckp in_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ twice the mux latch, the path has one high phase at ss
xm4 in_n d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ twice the mux latch, the path has one high phase at ss

* output inverter
xm5 q store vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos for equal edges
xm6 q store vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 1 into the post mux's data driver, for speed

* keeper, closed while ckp is low
xm7 keep_p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm8 store ckp keep_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, only holds the node
xm9 store ckn keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node
xm10 keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, only holds the node

* clock wiring across the cell
xw1 ckp vss cparasitic c=1f $ 5 um of clock wire to one latch
xw2 ckn vss cparasitic c=1f $ 5 um of clock wire to one latch
.ends retimer
