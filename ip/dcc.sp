.subckt dcc ck code7 code6 code5 code4 code3 code2 code1 code0 ckp ckn vdd vss

xf7 code7 fclk q7 qn7 vdd vss dcc_flop
xf6 code6 fclk q6 qn6 vdd vss dcc_flop
xf5 code5 fclk q5 qn5 vdd vss dcc_flop
xf4 code4 fclk q4 qn4 vdd vss dcc_flop
xf3 code3 fclk q3 qn3 vdd vss dcc_flop
xf2 code2 fclk q2 qn2 vdd vss dcc_flop
xf1 code1 fclk q1 qn1 vdd vss dcc_flop
xf0 code0 fclk q0 qn0 vdd vss dcc_flop

xr1 vdd refn vss rppd w=0.5u l=41.0u
xmr refn refn vss vss sg13_lv_nmos w=0.3u l=2u m=256
xmf refp refn vss vss sg13_lv_nmos w=0.3u l=2u m=256
xpr refp refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=256

xu7 b7 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=128
xs7 vbnv qn7 b7 vdd sg13_lv_pmos w=0.6u l=0.13u m=128
xt7 dump q7 b7 vdd sg13_lv_pmos w=0.6u l=0.13u m=128
xcs7 vbnv q7 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=128
xct7 dump qn7 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=128
xu6 b6 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=64
xs6 vbnv qn6 b6 vdd sg13_lv_pmos w=0.6u l=0.13u m=64
xt6 dump q6 b6 vdd sg13_lv_pmos w=0.6u l=0.13u m=64
xcs6 vbnv q6 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=64
xct6 dump qn6 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=64
xu5 b5 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=32
xs5 vbnv qn5 b5 vdd sg13_lv_pmos w=0.6u l=0.13u m=32
xt5 dump q5 b5 vdd sg13_lv_pmos w=0.6u l=0.13u m=32
xcs5 vbnv q5 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=32
xct5 dump qn5 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=32
xu4 b4 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=16
xs4 vbnv qn4 b4 vdd sg13_lv_pmos w=0.6u l=0.13u m=16
xt4 dump q4 b4 vdd sg13_lv_pmos w=0.6u l=0.13u m=16
xcs4 vbnv q4 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=16
xct4 dump qn4 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=16
xu3 b3 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=8
xs3 vbnv qn3 b3 vdd sg13_lv_pmos w=0.6u l=0.13u m=8
xt3 dump q3 b3 vdd sg13_lv_pmos w=0.6u l=0.13u m=8
xcs3 vbnv q3 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=8
xct3 dump qn3 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=8
xu2 b2 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=4
xs2 vbnv qn2 b2 vdd sg13_lv_pmos w=0.6u l=0.13u m=4
xt2 dump q2 b2 vdd sg13_lv_pmos w=0.6u l=0.13u m=4
xcs2 vbnv q2 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=4
xct2 dump qn2 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=4
xu1 b1 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=2
xs1 vbnv qn1 b1 vdd sg13_lv_pmos w=0.6u l=0.13u m=2
xt1 dump q1 b1 vdd sg13_lv_pmos w=0.6u l=0.13u m=2
xcs1 vbnv q1 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=2
xct1 dump qn1 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=2
xu0 b0 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=1
xs0 vbnv qn0 b0 vdd sg13_lv_pmos w=0.6u l=0.13u m=1
xt0 dump q0 b0 vdd sg13_lv_pmos w=0.6u l=0.13u m=1
xcs0 vbnv q0 vbnv vdd sg13_lv_pmos w=0.3u l=0.13u m=1
xct0 dump qn0 dump vdd sg13_lv_pmos w=0.3u l=0.13u m=1
xub bb refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=400
xsb vbnv vss bb vdd sg13_lv_pmos w=0.6u l=0.13u m=400
xue be refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=400
xse dump vss be vdd sg13_lv_pmos w=0.6u l=0.13u m=400
xuc ac refn vss vss sg13_lv_nmos w=0.3u l=2u m=590
xsc vbpf vdd ac vss sg13_lv_nmos w=0.3u l=0.13u m=590

xnv vbnv vbnv vss vss sg13_lv_nmos w=0.5u l=0.3u m=4
xnd dump dump vss vss sg13_lv_nmos w=0.5u l=0.3u m=4
xpf vbpf vbpf vdd vdd sg13_lv_pmos w=1u l=0.3u m=4

xd1 ck d1 vbpf vdd vss dcc_rise
xd2 d1 d2 vbnv vdd vss dcc_fall
xd3 d2 d3 vbpf vdd vss dcc_rise
xd4 d3 d4 vbnv vdd vss dcc_fall
xd5 d4 d5 vbpf vdd vss dcc_rise
xd6 d5 d6 vbnv vdd vss dcc_fall
xd7 d6 d7 vbpf vdd vss dcc_rise
xd8 d7 d8 vbnv vdd vss dcc_fall
xd9 d8 d9 vbpf vdd vss dcc_rise
xd10 d9 d10 vbnv vdd vss dcc_fall
xd11 d10 d11 vbpf vdd vss dcc_rise
xd12 d11 d12 vbnv vdd vss dcc_fall
xd13 d12 d13 vbpf vdd vss dcc_rise
xd14 d13 d14 vbnv vdd vss dcc_fall

xp8 r0 d14 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn8 r0 d14 vss vss sg13_lv_nmos w=1u l=0.13u
xp9 r1 r0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn9 r1 r0 vss vss sg13_lv_nmos w=3u l=0.13u
xp10 an r1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn10 an r1 vss vss sg13_lv_nmos w=3u l=0.13u
xp11 ap vss r1 vdd sg13_lv_pmos w=3u l=0.13u
xn11 ap vdd r1 vss sg13_lv_nmos w=3u l=0.13u

xp12 bp an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xn12 bp an vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp13 bn ap vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xn13 bn ap vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp14 bp bn vdd vdd sg13_lv_pmos w=2u l=0.13u
xn14 bp bn vss vss sg13_lv_nmos w=1u l=0.13u
xp15 bn bp vdd vdd sg13_lv_pmos w=2u l=0.13u
xn15 bn bp vss vss sg13_lv_nmos w=1u l=0.13u

xp16 ckp bn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xn16 ckp bn vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp17 ckn bp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xn17 ckn bp vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp18 ckp ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn18 ckp ckn vss vss sg13_lv_nmos w=2u l=0.13u
xp19 ckn ckp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn19 ckn ckp vss vss sg13_lv_nmos w=2u l=0.13u

xp20 fclk ap vdd vdd sg13_lv_pmos w=2u l=0.13u
xn20 fclk ap vss vss sg13_lv_nmos w=1u l=0.13u
xp21 dummy an vdd vdd sg13_lv_pmos w=2u l=0.13u
xn21 dummy an vss vss sg13_lv_nmos w=1u l=0.13u
.ends dcc

.subckt dcc_rise in out bias vdd vss
xp2 ps bias vdd vdd sg13_lv_pmos w=1u l=0.3u m=4
xp1 slow in ps vdd sg13_lv_pmos w=2u l=0.13u
xn1 slow in vss vss sg13_lv_nmos w=1u l=0.13u
xp3 slow out vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xp4 out slow vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 out slow vss vss sg13_lv_nmos w=1u l=0.13u
.ends dcc_rise

.subckt dcc_fall in out bias vdd vss
xn2 ns bias vss vss sg13_lv_nmos w=0.5u l=0.3u m=4
xn1 slow in ns vss sg13_lv_nmos w=1u l=0.13u
xp1 slow in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3 slow out vss vss sg13_lv_nmos w=0.15u l=0.2u
xp4 out slow vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 out slow vss vss sg13_lv_nmos w=1u l=0.13u
.ends dcc_fall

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
xp7 mt mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn7 mt mb vss vss sg13_lv_nmos w=0.3u l=0.13u

xp8 s clkb mb vdd sg13_lv_pmos w=0.6u l=0.13u
xn8 s clkd mb vss sg13_lv_nmos w=0.3u l=0.13u
xp9 st clkb mt vdd sg13_lv_pmos w=0.6u l=0.13u
xn9 st clkd mt vss sg13_lv_nmos w=0.3u l=0.13u
xp10 st s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn10 st s vss vss sg13_lv_nmos w=0.15u l=0.13u
xp11 s st vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn11 s st vss vss sg13_lv_nmos w=0.15u l=0.13u

xp12 q s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn12 q s vss vss sg13_lv_nmos w=2u l=0.13u
xp13 qn st vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn13 qn st vss vss sg13_lv_nmos w=2u l=0.13u
.ends dcc_flop
