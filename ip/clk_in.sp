.subckt clk_in ck_pad ck vdd vss
* junction areas are left at zero, so the kit model derives them from w and ng (pre-layout estimate)

* receiver
xp1 ckb ck_pad vdd vdd sg13_lv_pmos w=2u l=0.13u $ 2:1 puts the threshold near vdd/2, 5 ff on the pad
xn1 ckb ck_pad vss vss sg13_lv_nmos w=1u l=0.13u $ 2:1 puts the threshold near vdd/2, 5 ff on the pad

* driver
xp2 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fanout 1 into the corrector input
xn2 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u $ fanout 1 into the corrector input
.ends clk_in
