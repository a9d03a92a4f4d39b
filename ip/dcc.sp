.subckt dcc ck code7 code6 code5 code4 code3 code2 code1 code0 ckp ckn vdd vss

* junction areas are left at zero, so the kit model derives them from w and ng (pre-layout estimate)

* code register
* The flops load on the rising edge of ckn, the falling edge of ckp, which the code never moves.
xf7 code7 ckn q7 qn7 vdd vss dcc_flop
xf6 code6 ckn q6 qn6 vdd vss dcc_flop
xf5 code5 ckn q5 qn5 vdd vss dcc_flop
xf4 code4 ckn q4 qn4 vdd vss dcc_flop
xf3 code3 ckn q3 qn3 vdd vss dcc_flop
xf2 code2 ckn q2 qn2 vdd vss dcc_flop
xf1 code1 ckn q1 qn1 vdd vss dcc_flop
xf0 code0 ckn q0 qn0 vdd vss dcc_flop

* reference current
xr1 vdd refn vss rppd w=0.5u l=39.5u $ 20 kohm sets about 46 ua, 0.18 ua a reference unit, for a step of 2.3 ps at ss
xmr refn refn vss vss sg13_lv_nmos w=0.3u l=2u m=256 $ 256 units of 0.17 ua, moderate gate area for matching
xmf refp refn vss vss sg13_lv_nmos w=0.3u l=2u m=256 $ copies the reference to the pmos units
xpr refp refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=256 $ pmos unit diode, 0.17 ua per unit

* code current
* Each bit steers its units between vbnv and dump instead of switching them off, and dump carries the
* same base current as vbnv, so the steering nodes keep their voltage across a carry and a code step
* injects almost no charge into vbnv. The half-size dummies cancel the switch gate charge. The switches are
* narrow and the base current reaches vbnv without a switch, because every junction on vbnv slows its settling
* after a code step and lengthens the glitch at a carry.
xu7 b7 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=128 $ 128 units for bit 7
xs7 vbnv qn7 b7 vdd sg13_lv_pmos w=0.3u l=0.13u m=128 $ to vbnv when bit 7 is set, narrow for less junction on vbnv
xt7 dump q7 b7 vdd sg13_lv_pmos w=0.3u l=0.13u m=128 $ to dump when bit 7 is clear
xcs7 vbnv q7 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=128 $ half of xs7, opposite gate
xct7 dump qn7 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=128 $ half of xt7, opposite gate
xu6 b6 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=64 $ 64 units for bit 6
xs6 vbnv qn6 b6 vdd sg13_lv_pmos w=0.3u l=0.13u m=64 $ to vbnv when bit 6 is set, narrow for less junction on vbnv
xt6 dump q6 b6 vdd sg13_lv_pmos w=0.3u l=0.13u m=64 $ to dump when bit 6 is clear
xcs6 vbnv q6 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=64 $ half of xs6, opposite gate
xct6 dump qn6 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=64 $ half of xt6, opposite gate
xu5 b5 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=32 $ 32 units for bit 5
xs5 vbnv qn5 b5 vdd sg13_lv_pmos w=0.3u l=0.13u m=32 $ to vbnv when bit 5 is set, narrow for less junction on vbnv
xt5 dump q5 b5 vdd sg13_lv_pmos w=0.3u l=0.13u m=32 $ to dump when bit 5 is clear
xcs5 vbnv q5 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=32 $ half of xs5, opposite gate
xct5 dump qn5 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=32 $ half of xt5, opposite gate
xu4 b4 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=16 $ 16 units for bit 4
xs4 vbnv qn4 b4 vdd sg13_lv_pmos w=0.3u l=0.13u m=16 $ to vbnv when bit 4 is set, narrow for less junction on vbnv
xt4 dump q4 b4 vdd sg13_lv_pmos w=0.3u l=0.13u m=16 $ to dump when bit 4 is clear
xcs4 vbnv q4 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ half of xs4, opposite gate
xct4 dump qn4 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ half of xt4, opposite gate
xu3 b3 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=8 $ 8 units for bit 3
xs3 vbnv qn3 b3 vdd sg13_lv_pmos w=0.3u l=0.13u m=8 $ to vbnv when bit 3 is set, narrow for less junction on vbnv
xt3 dump q3 b3 vdd sg13_lv_pmos w=0.3u l=0.13u m=8 $ to dump when bit 3 is clear
xcs3 vbnv q3 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ half of xs3, opposite gate
xct3 dump qn3 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ half of xt3, opposite gate
xu2 b2 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=4 $ 4 units for bit 2
xs2 vbnv qn2 b2 vdd sg13_lv_pmos w=0.3u l=0.13u m=4 $ to vbnv when bit 2 is set, narrow for less junction on vbnv
xt2 dump q2 b2 vdd sg13_lv_pmos w=0.3u l=0.13u m=4 $ to dump when bit 2 is clear
xcs2 vbnv q2 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ half of xs2, opposite gate
xct2 dump qn2 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ half of xt2, opposite gate
xu1 b1 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=2 $ 2 units for bit 1
xs1 vbnv qn1 b1 vdd sg13_lv_pmos w=0.3u l=0.13u m=2 $ to vbnv when bit 1 is set, narrow for less junction on vbnv
xt1 dump q1 b1 vdd sg13_lv_pmos w=0.3u l=0.13u m=2 $ to dump when bit 1 is clear
xcs1 vbnv q1 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ half of xs1, opposite gate
xct1 dump qn1 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ half of xt1, opposite gate
xu0 b0 refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=1 $ 1 unit for bit 0
xs0 vbnv qn0 b0 vdd sg13_lv_pmos w=0.3u l=0.13u m=1 $ to vbnv when bit 0 is set, narrow for less junction on vbnv
xt0 dump q0 b0 vdd sg13_lv_pmos w=0.3u l=0.13u m=1 $ to dump when bit 0 is clear
xcs0 vbnv q0 vbnv vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ half of xs0, opposite gate
xct0 dump qn0 dump vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ half of xt0, opposite gate
xub vbnv refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=708 $ base current, code 255 adds 36 percent, so the gain varies by about 1.4 to 1
xue dump refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=708 $ same base current into dump

* fixed-edge current
* The falling edge goes through the same nmos-starved stages as the rising edge, with a fixed current near that
* of mid-code, so the two edges track at every corner and zero correction stays near the same code.
xuf bf refp vdd vdd sg13_lv_pmos w=0.6u l=2u m=804 $ the current of code 96, which centres the span at ff
xsf vbnf vss bf vdd sg13_lv_pmos w=0.6u l=0.13u m=810 $ always on, matches the bit switches
xnv vbnv vbnv vss vss sg13_lv_nmos w=0.5u l=0.3u m=7 $ 7 to 8 against a stage source, 137 to 188 ua in a stage
xnd dump dump vss vss sg13_lv_nmos w=0.5u l=0.3u m=7 $ same as xnv, keeps dump at the vbnv level
xnf vbnf vbnf vss vss sg13_lv_nmos w=0.5u l=0.3u m=7 $ same as xnv

* delay chain
* Each dcc_fall stage delays the rising edge with the code current, and each dcc_late stage the falling
* edge with the fixed current, so only the rising edge of ckp moves with the code.
xd1 ck d1 vbnf vdd vss dcc_late
xd2 d1 d2 vbnv vdd vss dcc_fall
xd3 d2 d3 vbnf vdd vss dcc_late
xd4 d3 d4 vbnv vdd vss dcc_fall
xd5 d4 d5 vbnf vdd vss dcc_late
xd6 d5 d6 vbnv vdd vss dcc_fall
xd7 d6 d7 vbnf vdd vss dcc_late
xd8 d7 d8 vbnv vdd vss dcc_fall
xd9 d8 d9 vbnf vdd vss dcc_late
xd10 d9 d10 vbnv vdd vss dcc_fall
xd11 d10 d11 vbnf vdd vss dcc_late
xd12 d11 d12 vbnv vdd vss dcc_fall
xd13 d12 d13 vbnf vdd vss dcc_late
xd14 d13 d14 vbnv vdd vss dcc_fall
xd15 d14 d15 vbnf vdd vss dcc_late
xd16 d15 d16 vbnv vdd vss dcc_fall
xd17 d16 d17 vbnf vdd vss dcc_late
xd18 d17 d18 vbnv vdd vss dcc_fall
xd19 d18 d19 vbnf vdd vss dcc_late
xd20 d19 d20 vbnv vdd vss dcc_fall
xd21 d20 d21 vbnf vdd vss dcc_late
xd22 d21 d22 vbnv vdd vss dcc_fall
xd23 d22 d23 vbnf vdd vss dcc_late
xd24 d23 d24 vbnv vdd vss dcc_fall

* buffer and complement
* The inverter and the pass gate split r1 into two phases a few picoseconds apart. The cross-coupled pairs on bp
* and bn and on ckp and ckn are strong enough that neither side of a pair moves far before the other, so each edge
* of ckn is made together with the opposite edge of ckp. The output pmos is sized so that the pair crosses at
* vdd/2, where the 2:1 stages switch and the complement is measured.
xp8 r0 d24 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fanout 3
xn8 r0 d24 vss vss sg13_lv_nmos w=2u l=0.13u $ fanout 3
xp9 r1 r0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 2.5, full swing in 100 ps pulses at ss
xn9 r1 r0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 2.5, full swing in 100 ps pulses at ss
xp10 an r1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ drives bp
xn10 an r1 vss vss sg13_lv_nmos w=3u l=0.13u $ drives bp
xp11 ap vss r1 vdd sg13_lv_pmos w=3u l=0.13u $ pass gate matching the inverter delay of xp10 and xn10
xn11 ap vdd r1 vss sg13_lv_nmos w=3u l=0.13u $ pass gate matching the inverter delay of xp10 and xn10

* predrivers
xp12 bp an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 2 into the output stage
xn12 bp an vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 2 into the output stage
xp13 bn ap vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 2 into the output stage
xn13 bn ap vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 2 into the output stage
xp14 bp bn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ two thirds of xp12, holds bp until bn moves too
xn14 bp bn vss vss sg13_lv_nmos w=4u l=0.13u $ two thirds of xn12, holds bp until bn moves too
xp15 bn bp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ two thirds of xp13, holds bn until bp moves too
xn15 bn bp vss vss sg13_lv_nmos w=4u l=0.13u $ two thirds of xn13, holds bn until bp moves too

* output stage
xp16 ckp bn vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=8 $ 80 ff load, puts the crossing of ckp and ckn at vdd/2
xn16 ckp bn vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 80 ff load, edges under 40 ps at tt
xp17 ckn bp vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=8 $ same as xp16
xn17 ckn bp vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 80 ff load, edges under 40 ps at tt
xp18 ckp ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ half of xp16, holds ckp until ckn moves too
xn18 ckp ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ half of xn16, holds ckp until ckn moves too
xp19 ckn ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ half of xp17, holds ckn until ckp moves too
xn19 ckn ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ half of xn17, holds ckn until ckp moves too

* flop clock
* The flops take ckn itself, so they see the same full pulse as the loads, and ckp carries a matching dummy.
xw1 ckn vss cparasitic c=4f $ 40 um clock line along the eight flops
xw2 ckp vss cparasitic c=4f $ matches xw1
xp20 dummy ckp vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ same gate area as the eight flop clock inputs
xn20 dummy ckp vss vss sg13_lv_nmos w=2.4u l=0.13u $ same gate area as the eight flop clock inputs
.ends dcc

.subckt dcc_late in out bias vdd vss
xp1 inb in vdd vdd sg13_lv_pmos w=2u l=0.13u $ same load as a stage input
xn1 inb in vss vss sg13_lv_nmos w=1u l=0.13u $ same load as a stage input
xd inb outb bias vdd vss dcc_fall
xp2 out outb vdd vdd sg13_lv_pmos w=2u l=0.13u $ fanout 1.3 into the next stage
xn2 out outb vss vss sg13_lv_nmos w=1u l=0.13u $ fanout 1.3 into the next stage
.ends dcc_late

.subckt dcc_fall in out bias vdd vss
xn2 ns bias vss vss sg13_lv_nmos w=0.5u l=0.3u m=8 $ current source, 8 to 7 against xnv, ramps short enough for 120 ps pulses at ss
xn1 slow in ns vss sg13_lv_nmos w=2u l=0.13u $ switch, wide so that xn2 sets the current up to code 255
xp1 slow in vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rising edge
xn3 slow out vss vss sg13_lv_nmos w=0.15u l=0.2u $ keeper, finishes the ramp after out rises
xp4 out slow vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ restores the ramp, full swing in 100 ps pulses at ss
xn4 out slow vss vss sg13_lv_nmos w=2u l=0.13u $ restores the ramp, full swing in 100 ps pulses at ss
.ends dcc_fall

.subckt dcc_flop d clk q qn vdd vss
xp1 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ local clock, small
xn1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ local clock, small
xp2 clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ local clock, small
xn2 clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ local clock, small

* master, open while clk is low
xp3 m clkd d vdd sg13_lv_pmos w=0.6u l=0.13u $ input pass gate
xn3 m clkb d vss sg13_lv_nmos w=0.3u l=0.13u $ input pass gate
xp4 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the slave
xn4 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the slave
xp5 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak feedback
xn5 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak feedback
xp6 m clkb mf vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback pass gate
xn6 m clkd mf vss sg13_lv_nmos w=0.3u l=0.13u $ feedback pass gate
xp7 mt mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ true copy for the slave
xn7 mt mb vss vss sg13_lv_nmos w=0.3u l=0.13u $ true copy for the slave

* slave, open while clk is high
* Both slave nodes are written at once, so q and qn switch together and the dummies in the
* code current cancel the switch gate charge.
xp8 s clkb mb vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xn8 s clkd mb vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
xp9 st clkb mt vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xn9 st clkd mt vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
xp10 st s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak keeper
xn10 st s vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
xp11 s st vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak keeper
xn11 s st vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper

* outputs
xp12 q s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the 256 switch and dummy gates of bit 7
xn12 q s vss vss sg13_lv_nmos w=2u l=0.13u $ drives the 256 switch and dummy gates of bit 7
xp13 qn st vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the 256 switch and dummy gates of bit 7
xn13 qn st vss vss sg13_lv_nmos w=2u l=0.13u $ drives the 256 switch and dummy gates of bit 7
.ends dcc_flop
