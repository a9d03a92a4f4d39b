.subckt dcc ck code7 code6 code5 code4 code3 code2 code1 code0 ckp ckn vdd vss

xf7 code7 fclk q7 qn7 vdd vss dcc_flop
xf6 code6 fclk q6 qn6 vdd vss dcc_flop
xf5 code5 fclk q5 qn5 vdd vss dcc_flop
xf4 code4 fclk q4 qn4 vdd vss dcc_flop
xf3 code3 fclk q3 qn3 vdd vss dcc_flop
xf2 code2 fclk q2 qn2 vdd vss dcc_flop
xf1 code1 fclk q1 qn1 vdd vss dcc_flop
xf0 code0 fclk q0 qn0 vdd vss dcc_flop

xr1 vdd ref vss rppd w=0.5u l=28u
xmr ref ref vss vss sg13_lv_nmos w=0.3u l=2u m=256

xu7 a7 ref vss vss sg13_lv_nmos w=0.3u l=2u m=128
xs7 vbpv q7 a7 vss sg13_lv_nmos w=0.3u l=0.13u m=128
xt7 dump qn7 a7 vss sg13_lv_nmos w=0.3u l=0.13u m=128
xu6 a6 ref vss vss sg13_lv_nmos w=0.3u l=2u m=64
xs6 vbpv q6 a6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xt6 dump qn6 a6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xu5 a5 ref vss vss sg13_lv_nmos w=0.3u l=2u m=32
xs5 vbpv q5 a5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xt5 dump qn5 a5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xu4 a4 ref vss vss sg13_lv_nmos w=0.3u l=2u m=16
xs4 vbpv q4 a4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xt4 dump qn4 a4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xu3 a3 ref vss vss sg13_lv_nmos w=0.3u l=2u m=8
xs3 vbpv q3 a3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xt3 dump qn3 a3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xu2 a2 ref vss vss sg13_lv_nmos w=0.3u l=2u m=4
xs2 vbpv q2 a2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xt2 dump qn2 a2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xu1 a1 ref vss vss sg13_lv_nmos w=0.3u l=2u m=2
xs1 vbpv q1 a1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xt1 dump qn1 a1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xu0 a0 ref vss vss sg13_lv_nmos w=0.3u l=2u m=1
xs0 vbpv q0 a0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xt0 dump qn0 a0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xub ab ref vss vss sg13_lv_nmos w=0.3u l=2u m=255
xsb vbpv vdd ab vss sg13_lv_nmos w=0.3u l=0.13u m=255
xuc ac ref vss vss sg13_lv_nmos w=0.3u l=2u m=340
xsc vbpf vdd ac vss sg13_lv_nmos w=0.3u l=0.13u m=340

xpv vbpv vbpv vdd vdd sg13_lv_pmos w=1u l=0.3u m=4
xpd dump dump vdd vdd sg13_lv_pmos w=1u l=0.3u m=4
xpf vbpf vbpf vdd vdd sg13_lv_pmos w=1u l=0.3u m=4
xpc vbnv vbpv vdd vdd sg13_lv_pmos w=1u l=0.3u m=4
xnc vbnv vbnv vss vss sg13_lv_nmos w=0.5u l=0.3u m=4

xd1 ck d1 vbpf vbnv vdd vss dcc_stage
xd2 d1 d2 vbpf vbnv vdd vss dcc_stage
xd3 d2 d3 vbpf vbnv vdd vss dcc_stage
xd4 d3 d4 vbpf vbnv vdd vss dcc_stage
xd5 d4 d5 vbpf vbnv vdd vss dcc_stage

xp9 r1 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn9 r1 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp10 ap r1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn10 ap r1 vss vss sg13_lv_nmos w=1u l=0.13u
xp11 an vss r1 vdd sg13_lv_pmos w=1u l=0.13u
xn11 an vdd r1 vss sg13_lv_nmos w=1u l=0.13u

xp12 bp an vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn12 bp an vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xp13 bn ap vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn13 bn ap vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xp14 bp bn vdd vdd sg13_lv_pmos w=1u l=0.13u
xn14 bp bn vss vss sg13_lv_nmos w=0.5u l=0.13u
xp15 bn bp vdd vdd sg13_lv_pmos w=1u l=0.13u
xn15 bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u

xp16 ckp bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn16 ckp bn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp17 ckn bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn17 ckn bp vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp18 ckp ckn vdd vdd sg13_lv_pmos w=3u l=0.13u
xn18 ckp ckn vss vss sg13_lv_nmos w=1.5u l=0.13u
xp19 ckn ckp vdd vdd sg13_lv_pmos w=3u l=0.13u
xn19 ckn ckp vss vss sg13_lv_nmos w=1.5u l=0.13u

xp20 fclk ap vdd vdd sg13_lv_pmos w=1u l=0.13u
xn20 fclk ap vss vss sg13_lv_nmos w=0.5u l=0.13u
xp21 dummy an vdd vdd sg13_lv_pmos w=1u l=0.13u
xn21 dummy an vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dcc

.subckt dcc_stage in out rise fall vdd vss
xp2 ps rise vdd vdd sg13_lv_pmos w=1u l=0.3u m=4
xp1 slow in ps vdd sg13_lv_pmos w=2u l=0.13u
xn1 slow in ns vss sg13_lv_nmos w=1u l=0.13u
xn2 ns fall vss vss sg13_lv_nmos w=0.5u l=0.3u m=4
xp3 out slow vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 out slow vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dcc_stage

.subckt dcc_flop d clk q qn vdd vss
xp1 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

xp3 m clkd d vdd sg13_lv_pmos w=0.6u l=0.13u
xn3 m clkb d vss sg13_lv_nmos w=0.3u l=0.13u
xp4 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xp5 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn5 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xp6 m clkb mf vdd sg13_lv_pmos w=0.6u l=0.13u
xn6 m clkd mf vss sg13_lv_nmos w=0.3u l=0.13u

xp7 s clkb mb vdd sg13_lv_pmos w=0.6u l=0.13u
xn7 s clkd mb vss sg13_lv_nmos w=0.3u l=0.13u
xp8 q s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn8 q s vss vss sg13_lv_nmos w=0.6u l=0.13u
xp9 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn9 sf q vss vss sg13_lv_nmos w=0.15u l=0.13u
xp10 s clkd sf vdd sg13_lv_pmos w=0.6u l=0.13u
xn10 s clkb sf vss sg13_lv_nmos w=0.3u l=0.13u
xp11 qn q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn11 qn q vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends dcc_flop
