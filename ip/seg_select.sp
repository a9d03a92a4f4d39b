.subckt seg_select main post sel d vdd vss
* junction areas are the model's pre-layout estimate from w and ng

* select decode
xselp selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum
xseln selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* main path, two fast inverters
xmainp1 mainb main vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ with xpostp1, sizes that give main and post equal delay
xmainn1 mainb main vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmainp2 maind mainb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ fanout near 1 keeps it fast
xmainn2 maind mainb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* post path, one inverter
* The post inverter carries extra gate load so that its one stage takes as long as the two of the
* main path, which keeps the post-cursor tap one ui behind the main tap. Its nmos is near the pmos's
* strength: with 0.27 um postb fell slowly, and the post path lengthened the high UI of its segments
* by 25 to 65 ps across corners where the main path shortened it by 1 to 11 ps.
xpostp1 postb post vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 $ see xmainp1
xpostn1 postb post vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ postb falls as fast as it rises, see below
xpostloadp vdd postb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ delay match, see above
xpostloadn vss postb vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xpostinputp vdd post vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ evens the post input with main's

* nand-nand mux
* The output nand drives the predriver's levelled 17-unit input, and its pmos against its stacked nmos
* sets most of the pulse-width distortion that the select hands on: in a probe of the selects,
* predrivers and bridge at code 9, pmos of 2.0, 2.2 and 2.5 um put the pad's high UI about -15, 0 and
* +17 ps from the low UI at tt, and -19, -1 and +22 ps at ss_1v14_125c. The first nands are sized for
* fanout 2 into it.
xmainnandp1 mainsel maind vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 $ fanout 2 into the output nand
xmainnandp2 mainsel selb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xmainnandn1 mainsel maind mainstack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked, so wider than the pmos
xmainnandn2 mainstack selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpostnandp1 postsel postb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 $ same as the main nand
xpostnandp2 postsel sel vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xpostnandn1 postsel postb poststack vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpostnandn2 poststack sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xoutp1 d mainsel vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 $ rise against the stacked fall, see above
xoutp2 d postsel vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
xoutn1 d mainsel outstack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ two half stacks in swapped order
xoutn2 outstack1 postsel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ give main and post the same delay
xoutn3 d postsel outstack2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xoutn4 outstack2 mainsel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends seg_select
