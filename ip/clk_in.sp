.subckt clk_in ck_pad ck vdd vss
xp1 ckb ck_pad vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 ckb ck_pad vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn2 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends clk_in
