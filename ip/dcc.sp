.subckt dcc ck code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn vdd vss

* junction areas are left at zero, so the kit model derives them from w and ng (pre-layout estimate)

* code register
* The flops load on the rising edge of ckn, the falling edge of ckp, which the code never moves. rst clears
* them at once to code 128. Bit 7 is stored inverted, so that a cleared register holds code 128.
xp7 d7 code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ stores bit 7 inverted
xn7 d7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u $ stores bit 7 inverted
xf7 d7 ckp ckn rst flop7 vdd vss dcc_flop
xf6 code6 ckp ckn rst flop6 vdd vss dcc_flop
xf5 code5 ckp ckn rst flop5 vdd vss dcc_flop
xf4 code4 ckp ckn rst flop4 vdd vss dcc_flop
xf3 code3 ckp ckn rst flop3 vdd vss dcc_flop
xf2 code2 ckp ckn rst clear2 vdd vss dcc_flop
xf1 code1 ckp ckn rst clear1 vdd vss dcc_flop
xf0 code0 ckp ckn rst clear0 vdd vss dcc_flop

* switch gates
* setN is high while bit N is set and clearN while it is clear; flopN is the flop's own output, which feeds
* only these inverters. Every stage carries bits 3 to 7 in binary
* weights, 16 units for bit 7 down to 1 for bit 3. An open switch's drain swings with the ramp and lifts its gate
* through the overlap, so every bank's gate net is held by a 4/2 um inverter: with 0.6/0.3 um inverters on bits
* 3 to 6 their open units still loaded the ramps a little, and the carry from 127 to 128 gave 2.8 ps at
* ss_1v14_125c where its neighbours gave 2.1.
xpb7 clear7 flop7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 64 switch gates on the even stages
xnb7 clear7 flop7 vss vss sg13_lv_nmos w=2u l=0.13u $ 64 switch gates on the even stages
xpg7 set7 clear7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 64 switch gates on the odd stages
xng7 set7 clear7 vss vss sg13_lv_nmos w=2u l=0.13u $ 64 switch gates on the odd stages
xpg6 set6 flop6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 32 switch gates on the odd stages
xng6 set6 flop6 vss vss sg13_lv_nmos w=2u l=0.13u $ 32 switch gates on the odd stages
xpb6 clear6 set6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 32 switch gates on the even stages
xnb6 clear6 set6 vss vss sg13_lv_nmos w=2u l=0.13u $ 32 switch gates on the even stages
xpg5 set5 flop5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 16 switch gates on the odd stages
xng5 set5 flop5 vss vss sg13_lv_nmos w=2u l=0.13u $ 16 switch gates on the odd stages
xpb5 clear5 set5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 16 switch gates on the even stages
xnb5 clear5 set5 vss vss sg13_lv_nmos w=2u l=0.13u $ 16 switch gates on the even stages
xpg4 set4 flop4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 8 switch gates on the odd stages
xng4 set4 flop4 vss vss sg13_lv_nmos w=2u l=0.13u $ 8 switch gates on the odd stages
xpb4 clear4 set4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 8 switch gates on the even stages
xnb4 clear4 set4 vss vss sg13_lv_nmos w=2u l=0.13u $ 8 switch gates on the even stages
xpg3 set3 flop3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 4 switch gates on the odd stages
xng3 set3 flop3 vss vss sg13_lv_nmos w=2u l=0.13u $ 4 switch gates on the odd stages
xpb3 clear3 set3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 4 switch gates on the even stages
xnb3 clear3 set3 vss vss sg13_lv_nmos w=2u l=0.13u $ 4 switch gates on the even stages
xpg2 set2 clear2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ decoder inputs
xng2 set2 clear2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ decoder inputs
xpg1 set1 clear1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ decoder inputs
xng1 set1 clear1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ decoder inputs

* step units of bits 0 to 2
* Bits 0 to 2 count in thermometer code over stages 1 to 7, one unit on each: the unit of stage N turns
* over once the three bits reach N. A code step therefore moves one unit on one stage, and every stage's
* capacitance follows the code monotonically, because a carry into bit 3 or above takes off a stage's
* lower units where the same stage gains the higher bit's. stepN is the gate of stage N's unit, on while
* the unit counts on an odd stage and off while it counts on an even one.
* step1, nand of the three clear bits
xpt1a step1 clear0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one switch gate
xpt1b step1 clear1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one switch gate
xpt1c step1 clear2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one switch gate
xnt1a step1 clear0 step1_a vss sg13_lv_nmos w=0.6u l=0.13u $ stack of three
xnt1b step1_a clear1 step1_b vss sg13_lv_nmos w=0.6u l=0.13u $ stack of three
xnt1c step1_b clear2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of three
* step2, nor of set1 and set2
xpt2a step2_a set1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xpt2b step2 set2 step2_a vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xnt2a step2 set1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xnt2b step2 set2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
* step3, clear2 and either of clear0 and clear1, inverted
xpt3a step3_a clear0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xpt3b step3 clear1 step3_a vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xpt3c step3 clear2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one switch gate
xnt3a step3_b clear0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
xnt3b step3_b clear1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
xnt3c step3 clear2 step3_b vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
* step4 is clear2
* step5, clear2 or both of clear0 and clear1, inverted
xpt5a step5_a clear0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xpt5b step5_a clear1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xpt5c step5 clear2 step5_a vdd sg13_lv_pmos w=1.2u l=0.13u $ stack of two
xnt5a step5 clear0 step5_b vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
xnt5b step5_b clear1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
xnt5c step5 clear2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
* step6, nand of set1 and set2
xpt6a step6 set1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one switch gate
xpt6b step6 set2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one switch gate
xnt6a step6 set1 step6_a vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
xnt6b step6_a set2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two
* step7, nor of the three clear bits
xpt7a step7_a clear0 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ stack of three
xpt7b step7_b clear1 step7_a vdd sg13_lv_pmos w=1.8u l=0.13u $ stack of three
xpt7c step7 clear2 step7_b vdd sg13_lv_pmos w=1.8u l=0.13u $ stack of three
xnt7a step7 clear0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xnt7b step7 clear1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xnt7c step7 clear2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ one switch gate

* edge chain
* Each stage delays one edge on a ramp and passes the other at once. The odd stages delay the falling
* edge of ckp and the even stages its rising edge, so that every stage's fixed delay cancels against a
* stage like it. A code step adds a unit to an odd stage or takes one from an even stage, and both
* widen ckp's high phase. At code 128 every stage carries the same load, apart from the centre trim.
* Inside the chain a phase is narrowed by each stage that delays its end and widened by each that delays
* its start, so the node before the last stage carries the output's phase less the last stage's
* slow-less-fast delay. A stage that gets a phase shorter than its own slow delay drops the pulse, and ckp
* stops. The chain therefore runs after an inverter from stage 2 to stage 7 in pairs, so that at code 255,
* where ckp's low phase is narrowest, the last stage is a loaded one and no inner phase is narrower than
* ckp's. At code 0 the phase before stage 7 is ckp's high phase less stage 7's delay, which its small base
* load keeps short. Ending on stage 8 stopped ckp at ss_1v14_125c with a 58% input at code 255.
xp0 ckb ck vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ as a stage's output, into the first stage
xn0 ckb ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ as a stage's output, into the first stage
xs2 ckb e2 r2 vdd vss dcc_stage
xs1 e2 e1 r1 vdd vss dcc_stage
xs4 e1 e4 r4 vdd vss dcc_stage
xs3 e4 e3 r3 vdd vss dcc_stage
xs6 e3 e6 r6 vdd vss dcc_stage
xs5 e6 e5 r5 vdd vss dcc_stage
xs8 e5 e8 r8 vdd vss dcc_stage
xs7 e8 e7 r7 vdd vss dcc_stage

* ramp capacitors
* A unit is the smallest mim capacitor, 2.2 fF, and its switch a 0.5 um nmos, whose few kohm leave a time
* constant far below the ramp's. The switch sits on the ground side, so that an open unit hangs on the ramp only
* through the switch's junction. Every stage carries a base load of 8 units but stage 7, the last, which
* carries 2. Those 6 units fewer take ckp from 0.7% above the input duty at code 128 back to it, and shorten
* the slow edge of the last stage where it is light, at code 0.
* Each switched unit has a pmos across it, from the ramp to its lower plate, whose gate is the unit's switch gate.
* While the unit is open the pmos conducts whenever the ramp is above its threshold, so the unit's charge is
* cleared at the top of every ramp and its lower plate follows the ramp, never below ground. Without it an open
* plate floated on the switch's junction: a unit that opened while its ramp was high was pumped to -0.66 V at
* ff_1v26_m40c, where the switch conducts backwards, and crept back up over hundreds of periods, so the plate's
* level and the duty depended on the codes before. While the unit is closed the pmos's gate is high and it is off.
* The pmos is the kit's least, 0.15/0.13 um: its plate side and channel add to an open unit's load and its ramp
* side loads every unit alike, so one a unit keeps the banks binary. They cut a unit's step by about a tenth, and
* with rppd at 2.9 um code 0 left a 58% input at 50.41% at ff_1v26_125c, so xr1 is now 3.5 um (see dcc_stage).

* stage 1, units on while a bit is set
xc7s1 r1 b7s1 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s1 b7s1 set7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s1 b7s1 set7 r1 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s1 r1 b6s1 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s1 b6s1 set6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s1 b6s1 set6 r1 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s1 r1 b5s1 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s1 b5s1 set5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s1 b5s1 set5 r1 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s1 r1 b4s1 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s1 b4s1 set4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s1 b4s1 set4 r1 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s1 r1 b3s1 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s1 b3s1 set3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s1 b3s1 set3 r1 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts1 r1 bts1 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts1 bts1 step1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts1 bts1 step1 r1 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs1 r1 bbs1 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs1 bbs1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* stage 2, units on while a bit is clear
xc7s2 r2 b7s2 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s2 b7s2 clear7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s2 b7s2 clear7 r2 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s2 r2 b6s2 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s2 b6s2 clear6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s2 b6s2 clear6 r2 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s2 r2 b5s2 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s2 b5s2 clear5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s2 b5s2 clear5 r2 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s2 r2 b4s2 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s2 b4s2 clear4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s2 b4s2 clear4 r2 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s2 r2 b3s2 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s2 b3s2 clear3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s2 b3s2 clear3 r2 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts2 r2 bts2 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts2 bts2 step2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts2 bts2 step2 r2 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs2 r2 bbs2 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs2 bbs2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* stage 3, units on while a bit is set
xc7s3 r3 b7s3 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s3 b7s3 set7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s3 b7s3 set7 r3 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s3 r3 b6s3 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s3 b6s3 set6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s3 b6s3 set6 r3 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s3 r3 b5s3 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s3 b5s3 set5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s3 b5s3 set5 r3 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s3 r3 b4s3 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s3 b4s3 set4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s3 b4s3 set4 r3 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s3 r3 b3s3 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s3 b3s3 set3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s3 b3s3 set3 r3 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts3 r3 bts3 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts3 bts3 step3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts3 bts3 step3 r3 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs3 r3 bbs3 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs3 bbs3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* stage 4, units on while a bit is clear
xc7s4 r4 b7s4 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s4 b7s4 clear7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s4 b7s4 clear7 r4 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s4 r4 b6s4 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s4 b6s4 clear6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s4 b6s4 clear6 r4 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s4 r4 b5s4 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s4 b5s4 clear5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s4 b5s4 clear5 r4 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s4 r4 b4s4 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s4 b4s4 clear4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s4 b4s4 clear4 r4 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s4 r4 b3s4 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s4 b3s4 clear3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s4 b3s4 clear3 r4 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts4 r4 bts4 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts4 bts4 clear2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts4 bts4 clear2 r4 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs4 r4 bbs4 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs4 bbs4 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* stage 5, units on while a bit is set
xc7s5 r5 b7s5 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s5 b7s5 set7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s5 b7s5 set7 r5 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s5 r5 b6s5 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s5 b6s5 set6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s5 b6s5 set6 r5 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s5 r5 b5s5 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s5 b5s5 set5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s5 b5s5 set5 r5 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s5 r5 b4s5 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s5 b4s5 set4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s5 b4s5 set4 r5 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s5 r5 b3s5 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s5 b3s5 set3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s5 b3s5 set3 r5 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts5 r5 bts5 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts5 bts5 step5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts5 bts5 step5 r5 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs5 r5 bbs5 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs5 bbs5 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* stage 6, units on while a bit is clear
xc7s6 r6 b7s6 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s6 b7s6 clear7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s6 b7s6 clear7 r6 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s6 r6 b6s6 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s6 b6s6 clear6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s6 b6s6 clear6 r6 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s6 r6 b5s6 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s6 b5s6 clear5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s6 b5s6 clear5 r6 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s6 r6 b4s6 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s6 b4s6 clear4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s6 b4s6 clear4 r6 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s6 r6 b3s6 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s6 b3s6 clear3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s6 b3s6 clear3 r6 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts6 r6 bts6 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts6 bts6 step6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts6 bts6 step6 r6 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs6 r6 bbs6 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs6 bbs6 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* stage 7, units on while a bit is set
xc7s7 r7 b7s7 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s7 b7s7 set7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s7 b7s7 set7 r7 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s7 r7 b6s7 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s7 b6s7 set6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s7 b6s7 set6 r7 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s7 r7 b5s7 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s7 b5s7 set5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s7 b5s7 set5 r7 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s7 r7 b4s7 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s7 b4s7 set4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s7 b4s7 set4 r7 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s7 r7 b3s7 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s7 b3s7 set3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s7 b3s7 set3 r7 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts7 r7 bts7 cap_cmim w=1.2u l=1.2u m=1 $ step unit
xwts7 bts7 step7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xkts7 bts7 step7 r7 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcbs7 r7 bbs7 cap_cmim w=1.2u l=1.2u m=2 $ base load less the centre trim
xwbs7 bbs7 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch, always on

* stage 8, units on while a bit is clear
xc7s8 r8 b7s8 cap_cmim w=1.2u l=1.2u m=16 $ bit 7
xw7s8 b7s8 clear7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 $ switch
xk7s8 b7s8 clear7 r8 vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ short, one a unit
xc6s8 r8 b6s8 cap_cmim w=1.2u l=1.2u m=8 $ bit 6
xw6s8 b6s8 clear6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch
xk6s8 b6s8 clear6 r8 vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ short, one a unit
xc5s8 r8 b5s8 cap_cmim w=1.2u l=1.2u m=4 $ bit 5
xw5s8 b5s8 clear5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 $ switch
xk5s8 b5s8 clear5 r8 vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ short, one a unit
xc4s8 r8 b4s8 cap_cmim w=1.2u l=1.2u m=2 $ bit 4
xw4s8 b4s8 clear4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 $ switch
xk4s8 b4s8 clear4 r8 vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ short, one a unit
xc3s8 r8 b3s8 cap_cmim w=1.2u l=1.2u m=1 $ bit 3
xw3s8 b3s8 clear3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch
xk3s8 b3s8 clear3 r8 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ short, one a unit
xcts8 r8 bts8 cap_cmim w=1.2u l=1.2u m=1 $ as the even stages' step units at code 128
xwts8 bts8 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 $ switch, always on
xkts8 bts8 vdd r8 vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ always off, loads the ramp as the other step units do
xcbs8 r8 bbs8 cap_cmim w=1.2u l=1.2u m=8 $ base load
xwbs8 bbs8 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 $ switch, always on

* high-phase extender
* The chain's gain follows its ramps' RC and its gates' speed, so at ss_1v14_125c, where both are slowest, code 0
* takes a 42% input to a ckp high phase of 132 ps with a 1.10 V peak, which the divider's and the register's flops
* do not count, while the fast corners need the whole range to square 42 and 58%. q0, ckp's phase, is the nand of e7
* and hold. hold is low from e7's fall until floor_a falls, two gates after e7 rises, or floor_d falls, three least
* inverters after e7 falls, whichever comes first. A high phase longer than the three inverters ends on e7's rise as
* before; a shorter one ends on hold's rise, up to about 70 ps later at ss_1v14_125c. There code 0 with a 42% input
* gives ckp 203 ps in place of 132 ps. The release is gradual, so at 50% input code 0's high phase of about 262 ps
* gains 1 ps at ss_1v14_125c and 2 ps at ss_1v14_m40c, and the steps from code 0 to 8 there are 6 to 8% smaller than
* with the inverter. At tt_1v20_25c and ff_1v26_m40c, whose gates are faster and gain lower, codes 0, 128 and 255 at
* 42, 50 and 58% input read within 1 ps of it. The extender cannot restore a phase that the chain loses: at
* ss_1v14_125c and code 0 ckp runs at a 41.5% input and stops at 41%, where stage 7 no longer passes e8's 97 ps high
* phase (design notes).
xp9 q0 e7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fanout 3, as the inverter it replaced
xp9h q0 hold vdd vdd sg13_lv_pmos w=1u l=0.13u $ only holds q0 high while the nmos stack is open
xn9 q0 e7 q0_n vss sg13_lv_nmos w=3.6u l=0.13u ng=2 $ stack; at 4 um every ckp duty fell by 1% at ss_1v14_125c
xn9h q0_n hold vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 $ stack; at 3.6 um duties read as with the 2 um inverter
xpf1 floor_a e7 vdd vdd sg13_lv_pmos w=1u l=0.13u $ a fast copy of q0 for hold, small on e7
xnf1 floor_a e7 vss vss sg13_lv_nmos w=0.5u l=0.13u $ a fast copy of q0 for hold, small on e7
xpf2 floor_b floor_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ least inverters set the extended phase, three in all
xnf2 floor_b floor_a vss vss sg13_lv_nmos w=0.15u l=0.13u $ least inverters set the extended phase
xpf3 floor_c floor_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ least inverters set the extended phase
xnf3 floor_c floor_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ least inverters set the extended phase
xpf4 floor_d floor_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ least inverters set the extended phase
xnf4 floor_d floor_c vss vss sg13_lv_nmos w=0.15u l=0.13u $ least inverters set the extended phase
xpf5 hold floor_a vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand of floor_a and floor_d
xpf6 hold floor_d vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand of floor_a and floor_d
xnf5 hold floor_a hold_n vss sg13_lv_nmos w=0.7u l=0.13u $ nand stack; at 1 um code 0 at 50% input gained 10 ps
xnf6 hold_n floor_d vss vss sg13_lv_nmos w=0.7u l=0.13u $ nand stack

* buffer and complement
* The inverter and the pass gate split q1 into two phases a few picoseconds apart. The cross-coupled pairs on bp
* and bn and on ckp and ckn are strong enough that neither side of a pair moves far before the other, so each edge
* of ckn is made together with the opposite edge of ckp. The output pmos is sized so that the pair crosses at
* vdd/2, where the 2:1 stages switch and the complement is measured.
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
xp17 ckn bn vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=8 $ 80 ff load, puts the crossing of ckp and ckn at vdd/2
xn17 ckn bn vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 80 ff load, edges under 40 ps at tt
xp18 ckp bp vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=8 $ same as xp17
xn18 ckp bp vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 80 ff load, edges under 40 ps at tt
xp19 ckn ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ half of xp17, holds ckn until ckp moves too
xn19 ckn ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ half of xn17, holds ckn until ckp moves too
xp20 ckp ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ half of xp18, holds ckp until ckn moves too
xn20 ckp ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ half of xn18, holds ckp until ckn moves too

* flop clock
* ckp and ckn clock the flops' pass gates themselves, each 1.35 um of gate a flop, so both carry the same load and
* a master is open for the whole of ckp's high phase, 203 ps or more at ss_1v14_125c with the extender above.
xl1 ckn vss cparasitic c=4f $ 40 um clock line along the eight flops
xl2 ckp vss cparasitic c=4f $ matches xl1
.ends dcc

.subckt dcc_stage in out ramp vdd vss
* The ramp falls through xn2, xr1 and xr2 into the stage's capacitors once in falls, and out rises when the
* ramp crosses the threshold of the inverter xp3 and xn3. A rising in takes out low through the nand and
* recharges the ramp, so the capacitors move only the edge that out makes rising. The nand takes x itself, so
* that z arrives well after x even on a lightly loaded stage: with x delayed by two inverters the two inputs
* arrived together there, and a unit on a light stage moved ckp by a third less than one on a loaded stage.
* The receiver, the nand and the output are sized for a short slow edge, which sets the narrowest phase the
* chain carries (see the edge chain). rppd carries four fifths of the ramp's resistance: with more rsil the
* cold fast corner had too little gain.

* input
xp1 x in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fanout 3.5 into the ramp driver and the nand
xn1 x in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fanout 3.5 into the ramp driver and the nand

* ramp
xp2 ramp x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ recharges 64 units in the shortest phase, 24 um changed no step
xn2 sink x vss vss sg13_lv_nmos w=24u l=0.13u ng=8 $ wide, so that the resistors carry most of the ramp's resistance
xr1 ramp tail vss rppd w=4u l=3.5u $ about 230 ohm, flat with temperature, narrower corners; 3.5u for the unit shorts
xr2 tail sink vss rsil w=2u l=13u $ about 45 ohm, rises with temperature where the transistors speed up

* ramp receiver and nand
xp3 z ramp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ 2 to 1, a fast z into the nand, short slow edge
xn3 z ramp vss vss sg13_lv_nmos w=3u l=0.13u $ 2 to 1, a fast z into the nand, short slow edge
xp4 outb x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ nand of x and z, the fast edge into 12 um
xp5 outb z vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ nand of x and z
xn4 outb x mid vss sg13_lv_nmos w=8u l=0.13u ng=4 $ nand stack, as strong as one 4 um nmos
xn5 mid z vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ nand stack, z switches last

* output
xp6 out outb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ fanout 1.5 into the next stage, a light outb
xn6 out outb vss vss sg13_lv_nmos w=4u l=0.13u $ fanout 1.5 into the next stage, a light outb
.ends dcc_stage

.subckt dcc_flop d clock clockd rst out vdd vss
* master, open while clock (ckp) is high and clockd (ckn) low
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

* slave, open while clock (ckp) is low and clockd (ckn) high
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
