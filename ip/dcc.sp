.subckt dcc ck code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn vdd vss

* junction areas are left at zero, so the kit model derives them from w and ng (pre-layout estimate)

* code register
* The flops load on the rising edge of ckn, the falling edge of ckp, which the code never moves. rst clears
* them at once to code 128. Bit 7 is stored inverted, so that a cleared register holds code 128.
xpc clock ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ one local clock for the eight flops, full pulses at ss
xnc clock ckn vss vss sg13_lv_nmos w=2u l=0.13u $ one local clock for the eight flops, full pulses at ss
xpd clockd clock vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 16 pass gates of the eight flops
xnd clockd clock vss vss sg13_lv_nmos w=2u l=0.13u $ 16 pass gates of the eight flops
xp7 d7 code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ stores bit 7 inverted
xn7 d7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u $ stores bit 7 inverted
xf7 d7 clock clockd rst set7 vdd vss dcc_flop
xf6 code6 clock clockd rst on6 vdd vss dcc_flop
xf5 code5 clock clockd rst on5 vdd vss dcc_flop
xf4 code4 clock clockd rst on4 vdd vss dcc_flop
xf3 code3 clock clockd rst on3 vdd vss dcc_flop
xf2 code2 clock clockd rst on2 vdd vss dcc_flop
xf1 code1 clock clockd rst on1 vdd vss dcc_flop
xf0 code0 clock clockd rst on0 vdd vss dcc_flop

* bit 7 switch gates
xpg7 on7 set7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the 128 switch gates of bit 7
xng7 on7 set7 vss vss sg13_lv_nmos w=2u l=0.13u $ drives the 128 switch gates of bit 7

* edge chain
* Each stage delays one edge on a ramp and passes the other at once. The odd stages delay the falling
* edge of ckp and the even stages its rising edge, so that every stage's fixed delay cancels against a
* stage like it. The even stages carry the code's capacitors, switched on where a bit is clear, and the
* odd stages the same capacitors fixed at code 128, so that code 128 leaves the duty where it was.
xs1 ck e1 r1 vdd vss dcc_stage
xs2 e1 e2 r2 vdd vss dcc_stage
xs3 e2 e3 r3 vdd vss dcc_stage
xs4 e3 e4 r4 vdd vss dcc_stage
xs5 e4 e5 r5 vdd vss dcc_stage
xs6 e5 e6 r6 vdd vss dcc_stage
xs7 e6 e7 r7 vdd vss dcc_stage
xs8 e7 e8 r8 vdd vss dcc_stage

* ramp capacitors
* A unit is the smallest mim capacitor, 2.2 fF, and its switch a 0.5 um nmos, whose few kohm leave a time
* constant far below the ramp's. The switch sits on the ground side, so that an open unit hangs on the ramp only
* through the switch's junction. The receiver and the output stage leave ckp about 1% below the input duty at
* code 128, near 15 units at every corner, which the centre trim on stages 5 and 7 takes back.
xcf1 r1 bf1 cap_cmim w=1.2u l=1.2u m=64 $ fixed on as bit 6 at code 128
xsf1 bf1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, fixed on as bit 6 at code 128
xcf3 r3 bf3 cap_cmim w=1.2u l=1.2u m=64 $ fixed on as bits 0 to 5 at code 128
xsf3 bf3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, fixed on as bits 0 to 5 at code 128
xcf5 r5 bf5 cap_cmim w=1.2u l=1.2u m=64 $ fixed open as bit 7 at code 128
xsf5 bf5 vss vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, fixed open as bit 7 at code 128
xcf7 r7 bf7 cap_cmim w=1.2u l=1.2u m=64 $ fixed open as bit 7 at code 128
xsf7 bf7 vss vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, fixed open as bit 7 at code 128
xcc5 r5 bc5 cap_cmim w=1.2u l=1.2u m=8 $ centre trim
xsc5 bc5 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, centre trim
xcc7 r7 bc7 cap_cmim w=1.2u l=1.2u m=9 $ centre trim
xsc7 bc7 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=9 $ switch, centre trim
xcb6 r2 bb6 cap_cmim w=1.2u l=1.2u m=64 $ bit 6
xsb6 bb6 on6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, bit 6
xcb5 r4 bb5 cap_cmim w=1.2u l=1.2u m=32 $ bit 5
xsb5 bb5 on5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=32 $ switch, bit 5
xcb4 r4 bb4 cap_cmim w=1.2u l=1.2u m=16 $ bit 4
xsb4 bb4 on4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch, bit 4
xcb3 r4 bb3 cap_cmim w=1.2u l=1.2u m=8 $ bit 3
xsb3 bb3 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, bit 3
xcb2 r4 bb2 cap_cmim w=1.2u l=1.2u m=4 $ bit 2
xsb2 bb2 on2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch, bit 2
xcb1 r4 bb1 cap_cmim w=1.2u l=1.2u m=2 $ bit 1
xsb1 bb1 on1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch, bit 1
xcb0 r4 bb0 cap_cmim w=1.2u l=1.2u m=1 $ bit 0
xsb0 bb0 on0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch, bit 0
xcbx r4 bbx cap_cmim w=1.2u l=1.2u m=1 $ one open unit, so that stage 4 carries 64 units like the others
xsbx bbx vss vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch, the open unit
xcb7a r6 bb7a cap_cmim w=1.2u l=1.2u m=64 $ half of bit 7
xsb7a bb7a on7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, half of bit 7
xcb7b r8 bb7b cap_cmim w=1.2u l=1.2u m=64 $ half of bit 7
xsb7b bb7b on7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 $ switch, half of bit 7

* buffer and complement
* The inverter and the pass gate split r1 into two phases a few picoseconds apart. The cross-coupled pairs on bp
* and bn and on ckp and ckn are strong enough that neither side of a pair moves far before the other, so each edge
* of ckn is made together with the opposite edge of ckp. The output pmos is sized so that the pair crosses at
* vdd/2, where the 2:1 stages switch and the complement is measured.
xp9 q0 e8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fanout 3
xn9 q0 e8 vss vss sg13_lv_nmos w=2u l=0.13u $ fanout 3
xp10 q1 q0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 2.5, full swing in 100 ps pulses at ss
xn10 q1 q0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 2.5, full swing in 100 ps pulses at ss
xp11 an q1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ drives bp
xn11 an q1 vss vss sg13_lv_nmos w=3u l=0.13u $ drives bp
xp12 ap vss q1 vdd sg13_lv_pmos w=3u l=0.13u $ pass gate matching the inverter delay of xp11 and xn11
xn12 ap vdd q1 vss sg13_lv_nmos w=3u l=0.13u $ pass gate matching the inverter delay of xp11 and xn11

* predrivers
xp13 bp an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 2 into the output stage
xn13 bp an vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 2 into the output stage
xp14 bn ap vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 2 into the output stage
xn14 bn ap vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 2 into the output stage
xp15 bp bn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ two thirds of xp13, holds bp until bn moves too
xn15 bp bn vss vss sg13_lv_nmos w=4u l=0.13u $ two thirds of xn13, holds bp until bn moves too
xp16 bn bp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ two thirds of xp14, holds bn until bp moves too
xn16 bn bp vss vss sg13_lv_nmos w=4u l=0.13u $ two thirds of xn14, holds bn until bp moves too

* output stage
xp17 ckp bn vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=8 $ 80 ff load, puts the crossing of ckp and ckn at vdd/2
xn17 ckp bn vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 80 ff load, edges under 40 ps at tt
xp18 ckn bp vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=8 $ same as xp17
xn18 ckn bp vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 80 ff load, edges under 40 ps at tt
xp19 ckp ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ half of xp17, holds ckp until ckn moves too
xn19 ckp ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ half of xn17, holds ckp until ckn moves too
xp20 ckn ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ half of xp18, holds ckn until ckp moves too
xn20 ckn ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ half of xn18, holds ckn until ckp moves too

* flop clock
* ckn drives the flops' local clock, and ckp carries a matching dummy.
xl1 ckn vss cparasitic c=4f $ 40 um clock line along the eight flops
xl2 ckp vss cparasitic c=4f $ matches xl1
xp21 dummy ckp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the local clock input
xn21 dummy ckp vss vss sg13_lv_nmos w=2u l=0.13u $ same as the local clock input
.ends dcc

.subckt dcc_stage in out ramp vdd vss
* The ramp falls through xn2 and xr1 into the stage's capacitors once in falls, and out rises when the ramp
* crosses the threshold of the inverter xp3 and xn3. A rising in takes out low through the nand and recharges
* the ramp, so the capacitors move only the edge that out makes rising. The nand takes x through two more
* inverters, so that the fast edge takes about as long as the slow edge with no capacitor, and each stage
* narrows one phase by little more than its capacitors' delay.

* input
xp1 x in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ fanout 2.5 into the ramp driver and the delay
xn1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fanout 2.5 into the ramp driver and the delay

* fast edge delay
xp7 xb x vdd vdd sg13_lv_pmos w=2u l=0.13u $ delay of the fast edge
xn7 xb x vss vss sg13_lv_nmos w=1u l=0.13u $ delay of the fast edge
xp8 xd xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fanout 2 into the nand
xn8 xd xb vss vss sg13_lv_nmos w=2u l=0.13u $ fanout 2 into the nand

* ramp
xp2 ramp x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ recharges 64 units within 200 ps at ss
xn2 sink x vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ wide, so that xr1 carries most of the ramp's resistance
xr1 ramp sink vss rppd w=2u l=2.6u $ about 380 ohm, 2.3 ps of even-odd a code at ss_1v14_m40c

* ramp receiver and nand
xp3 z ramp vdd vdd sg13_lv_pmos w=2u l=0.13u $ 2 to 1, little load on the ramp
xn3 z ramp vss vss sg13_lv_nmos w=1u l=0.13u $ 2 to 1, little load on the ramp
xp4 outb xd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ nand of the delayed x and z
xp5 outb z vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ nand of the delayed x and z
xn4 outb xd mid vss sg13_lv_nmos w=4u l=0.13u ng=2 $ nand stack, as strong as one 2 um nmos
xn5 mid z vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ nand stack, z switches last

* output
xp6 out outb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ fanout 1.5 into the next stage
xn6 out outb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fanout 1.5 into the next stage
.ends dcc_stage

.subckt dcc_flop d clock clockd rst out vdd vss
* master, open while clock is high (ckn low)
xp1 m clockd d vdd sg13_lv_pmos w=0.6u l=0.13u $ input pass gate
xn1 m clock d vss sg13_lv_nmos w=0.3u l=0.13u $ input pass gate
xp2 mn_p rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor with rst, two in series
xp3 mn m mn_p vdd sg13_lv_pmos w=1.2u l=0.13u $ nor with rst, two in series
xn2 mn m vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor with rst
xn3 mn rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor with rst
xp4 mf mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak feedback
xn4 mf mn vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak feedback
xp5 m clock mf vdd sg13_lv_pmos w=0.3u l=0.13u $ feedback pass gate
xn5 m clockd mf vss sg13_lv_nmos w=0.15u l=0.13u $ feedback pass gate

* slave, open while clock is low (ckn high)
xp6 s clock mn vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xn6 s clockd mn vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
xp7 q_p rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor with rst, two in series
xp8 q s q_p vdd sg13_lv_pmos w=1.2u l=0.13u $ nor with rst, two in series
xn7 q s vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor with rst
xn8 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor with rst
xp9 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak feedback
xn9 sf q vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak feedback
xp10 s clockd sf vdd sg13_lv_pmos w=0.3u l=0.13u $ feedback pass gate
xn10 s clock sf vss sg13_lv_nmos w=0.15u l=0.13u $ feedback pass gate

* output, high while the stored bit is clear, so that it switches the bit's units on
xp11 out q vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the 64 switch gates of bit 6
xn11 out q vss vss sg13_lv_nmos w=1u l=0.13u $ drives the 64 switch gates of bit 6
.ends dcc_flop
