.subckt replica en ct von_n voff_n von_p voff_p bias_ok vdd vss
* Junction areas are the model's pre-layout estimate from w and ng.

* enable
xenablep en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenablen en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference ladder
* Every tap is a fixed fraction of vdd, so the pad levels, the centre tap and the 100 mv half-load target
* follow the supply as the bridge's common mode does. Names give the tap at 1.2 v.
xladder0 vdd t950 vss rppd w=1u l=194.4u $ 50 kohm, 5 ua down the ladder
xladder1 t950 t715 vss rppd w=1u l=182.8u $ 47 kohm
xladder2 t715 t700 vss rppd w=1u l=11.41u $ 3 kohm
xladder3 t700 t685 vss rppd w=1u l=11.41u
xladder4 t685 t640 vss rppd w=1u l=34.77u $ 9 kohm
xladder5 t640 t600 vss rppd w=1u l=30.88u $ 8 kohm
xladder6 t600 t560 vss rppd w=1u l=30.88u
xladder7 t560 t515 vss rppd w=1u l=34.77u
xladder8 t515 t500 vss rppd w=1u l=11.41u
xladder9 t500 t485 vss rppd w=1u l=11.41u
xladder10 t485 t250 vss rppd w=1u l=182.8u
xladder11 t250 vss vss rppd w=1u l=194.4u

* bias current
* The bias stays on while en is low, so the integrators can hold their start points.
xbiasres vdd nbias vss rppd w=0.5u l=295u $ 150 kohm, 5 ua into the diode
xbiasdiode nbias nbias vss vss sg13_lv_nmos w=4u l=2u
xbiasmirror pbias nbias vss vss sg13_lv_nmos w=2u l=2u $ 2.5 ua
xbiaspdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
xregnmirror regp nbias vss vss sg13_lv_nmos w=2u l=2u $ 2.5 ua each into the short diodes below
xregpdiode regp regp vdd vdd sg13_lv_pmos w=2u l=0.5u
xregpmirror regn pbias vdd vdd sg13_lv_pmos w=8u l=2u
xregndiode regn regn vss vss sg13_lv_nmos w=1u l=0.5u

* replica unit
* One bridge unit, on along padp's pmos and padn's nmos. Its load is 31 times the pad's 50 ohm, split
* in two halves whose midpoint is the bridge's own centre tap, so each device sees the bridge's vds.
xunitpp rp von_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xunitnp rp voff_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xunitpn rn voff_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xunitnn rn von_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xloadp rp ct vss rppd w=1.28u l=3.58u $ 775 ohm, the back termination's length at 1/15.5 of its width
xloadn ct rn vss rppd w=1.28u l=3.58u
xwirect ct vss cparasitic c=10f $ 100 um sense line from the bridge

* off sense
* Eight units in parallel at the off level, drains at the pad level where the bridge's off device sits.
* The resistor sets the off current: 8 units at 0.42 vdd over 62.5 kohm is 1 ua a unit.
xoffsensen sensen voff_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8
xoffloadn vdd halfn vss rppd w=0.5u l=61.3u $ split, so the amplifier sees half the swing
xoffloadn2 halfn sensen vss rppd w=0.5u l=61.3u
xoffsensep sensep voff_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=8
xoffloadp sensep halfp vss rppd w=0.5u l=61.3u
xoffloadp2 halfp vss vss rppd w=0.5u l=61.3u

* loop amplifiers
xoffnamp halfn t950 setoffn t715 en en_b nbias vdd vss replica_integrator_n side=51.6u $ 4 pf, 3 mhz through the off sense gain of 7
xoffpamp halfp t250 setoffp t485 en en_b pbias vdd vss replica_integrator_p side=51.6u
xonnamp rn t500 t600 ct setonn vss en en_b pbias vdd vss replica_integrator_dda side=25.8u $ 1 pf
xonpamp ct t600 setonp vdd en en_b nbias vdd vss replica_integrator_n side=51.6u tail=4u $ 4 pf, the bridge adds a gain of 9 to this loop

* level drivers
xdriveonn setonn von_n en regn vdd vss replica_source passes=4
xdriveoffp setoffp voff_p en regn vdd vss replica_source passes=8
xdriveoffn setoffn voff_n en_b regp vdd vss replica_sink passes=6
xdriveonp setonp von_p en_b regp vdd vss replica_sink passes=8

* safe state
xsafeonn von_n en_b vss vss sg13_lv_nmos w=2u l=0.13u
xsafeoffn voff_n en_b vss vss sg13_lv_nmos w=2u l=0.13u
xsafeonp von_p en vdd vdd sg13_lv_pmos w=4u l=0.13u
xsafeoffp voff_p en vdd vdd sg13_lv_pmos w=4u l=0.13u

* decoupling
xdecouponn von_n vss cap_cmim w=57.7u l=57.7u m=2 $ 10 pf for 96 fc a transition
xdecoupoffn voff_n vss cap_cmim w=57.7u l=57.7u m=2
xdecouponp von_p vss cap_cmim w=57.7u l=57.7u m=4 $ 20 pf for 176 fc a transition
xdecoupoffp voff_p vss cap_cmim w=57.7u l=57.7u m=4
xwireonn von_n vss cparasitic c=10f $ 100 um level bus to the bridge
xwireoffn voff_n vss cparasitic c=10f
xwireonp von_p vss cparasitic c=10f
xwireoffp voff_p vss cparasitic c=10f

* window comparators
* Each output is low while its condition holds.
xctlow ct t560 ctabove_b en_b nbias vdd vss replica_compare
xcthigh t640 ct ctbelow_b en_b nbias vdd vss replica_compare
xonlow rp t685 t515 rn onabove_b en_b nbias vdd vss replica_compare_difference
xonhigh t715 rp rn t485 onbelow_b en_b nbias vdd vss replica_compare_difference

* bias_ok
xctgood ctabove_b ctbelow_b ctgood vdd vss replica_nor
xongood onabove_b onbelow_b ongood vdd vss replica_nor
xallp0 ok_b ctgood vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xallp1 ok_b ongood vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xallp2 ok_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xalln0 ok_b ctgood all1 vss sg13_lv_nmos w=1u l=0.13u
xalln1 all1 ongood all2 vss sg13_lv_nmos w=1u l=0.13u
xalln2 all2 en vss vss sg13_lv_nmos w=1u l=0.13u
xokbuffer bias_ok ok_b vdd vss replica_inverter
.ends replica

* integrator, output rises with plus
* Two stages, so the first stage's output sits at its mirror's voltage whatever the output level, and
* the amplifier has no systematic offset. The resistor puts the miller zero at infinity.
.subckt replica_integrator_n plus minus out start en en_b nbias vdd vss side=51.6u tail=2u
xtail tail nbias vss vss sg13_lv_nmos w=1u l={tail} $ 1.25 ua at 2 um
xminus mirror minus tail vss sg13_lv_nmos w=4u l=2u
xplus first plus tail vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xload first mirror vdd vdd sg13_lv_pmos w=4u l=1u
xsecond out first vdd vdd sg13_lv_pmos w=8u l=1u $ the mirror's current density
xsink out nbias vss vss sg13_lv_nmos w=1u l=2u
xzero out zero vss rppd w=0.5u l=59u $ 30 kohm, one over the second stage's gm
xint zero first cap_cmim w={side} l={side}

* start point while en is low
* The first stage's output is tied to its mirror, so the second stage sits at its working current and
* the output leaves the start point without a jump when en rises.
xholdfirst first en mirror vdd sg13_lv_pmos w=1u l=0.13u
xholdn out en_b start vss sg13_lv_nmos w=1u l=0.13u
xholdp out en start vdd sg13_lv_pmos w=1u l=0.13u
.ends replica_integrator_n

* integrator, output rises with plus
.subckt replica_integrator_p plus minus out start en en_b pbias vdd vss side=51.6u
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=2u $ 1.25 ua
xminus mirror minus tail tail sg13_lv_pmos w=8u l=2u $ well at the source for input headroom
xplus first plus tail tail sg13_lv_pmos w=8u l=2u
xmirror mirror mirror vss vss sg13_lv_nmos w=2u l=1u
xload first mirror vss vss sg13_lv_nmos w=2u l=1u
xsecond out first vss vss sg13_lv_nmos w=4u l=1u
xsource out pbias vdd vdd sg13_lv_pmos w=4u l=2u
xzero out zero vss rppd w=0.5u l=59u
xint zero first cap_cmim w={side} l={side}

* start point while en is low
xholdfirst first en_b mirror vss sg13_lv_nmos w=1u l=0.13u
xholdn out en_b start vss sg13_lv_nmos w=1u l=0.13u
xholdp out en start vdd sg13_lv_pmos w=1u l=0.13u
.ends replica_integrator_p

* integrator, output rises with (plus1 - minus1) + (plus2 - minus2)
.subckt replica_integrator_dda plus1 minus1 plus2 minus2 out start en en_b pbias vdd vss side=25.8u
xtail1 tail1 pbias vdd vdd sg13_lv_pmos w=4u l=2u
xtail2 tail2 pbias vdd vdd sg13_lv_pmos w=4u l=2u
xminus1 mirror minus1 tail1 tail1 sg13_lv_pmos w=8u l=2u
xplus1 first plus1 tail1 tail1 sg13_lv_pmos w=8u l=2u
xminus2 mirror minus2 tail2 tail2 sg13_lv_pmos w=8u l=2u
xplus2 first plus2 tail2 tail2 sg13_lv_pmos w=8u l=2u
xmirror mirror mirror vss vss sg13_lv_nmos w=2u l=1u
xload first mirror vss vss sg13_lv_nmos w=2u l=1u
xsecond out first vss vss sg13_lv_nmos w=2u l=1u
xsource out pbias vdd vdd sg13_lv_pmos w=4u l=2u
xzero out zero vss rppd w=0.5u l=59u
xint zero first cap_cmim w={side} l={side}

* start point while en is low
xholdfirst first en_b mirror vss sg13_lv_nmos w=1u l=0.13u
xholdn out en_b start vss sg13_lv_nmos w=1u l=0.13u
xholdp out en start vdd sg13_lv_pmos w=1u l=0.13u
.ends replica_integrator_dda

* nmos input amplifier, output rises with plus
.subckt replica_amp_n plus minus out nbias vdd vss
xtail tail nbias vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua
xplus mirror plus tail vss sg13_lv_nmos w=4u l=2u
xminus out minus tail vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xout out mirror vdd vdd sg13_lv_pmos w=4u l=1u
.ends replica_amp_n

* nmos difference amplifier, output rises with (plus1 - minus1) + (plus2 - minus2)
.subckt replica_dda_n plus1 minus1 plus2 minus2 out nbias vdd vss
xtail1 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xtail2 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xplus1 mirror plus1 tail1 vss sg13_lv_nmos w=4u l=2u
xminus1 out minus1 tail1 vss sg13_lv_nmos w=4u l=2u
xplus2 mirror plus2 tail2 vss sg13_lv_nmos w=4u l=2u
xminus2 out minus2 tail2 vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xout out mirror vdd vdd sg13_lv_pmos w=4u l=1u
.ends replica_dda_n

* sourcing level, pmos pass with a follower loop
* The sense device works as a common gate stage from the level, so the level sits one vsg and one
* degeneration drop above set. Its bias is a current source, so the level holds its dc under load; the
* resistor in series with a capacitor sets the loop gain at high frequency, where the decoupling capacitor
* makes the output pole dominant. The degeneration keeps the crossover below the shift follower's pole.
.subckt replica_source set out en bias vdd vss passes=4
xsense x set degen degen sg13_lv_pmos w=8u l=0.13u
xdegen out degen vss rppd w=0.5u l=9.57u $ 5 kohm
xbias x bias vss vss sg13_lv_nmos w=8u l=0.5u $ 20 ua
xload x loadac vss rppd w=0.5u l=43.1u $ 22 kohm
xloadac vdd loadac vdd vdd sg13_lv_pmos w=10u l=10u m=4 $ 6 pf of gate, zero well below the crossover
xshift shiftsw x gate vdd sg13_lv_pmos w=2u l=0.13u
xshiftswitch shiftsw en vss vss sg13_lv_nmos w=1u l=0.13u
xpull vdd gate vss rppd w=0.5u l=78.5u $ 40 kohm, 10 ua
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xpass out gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m={passes}
.ends replica_source

* sinking level, nmos shunt with a follower loop
.subckt replica_sink set out en_b bias vdd vss passes=4
xsense x set degen vss sg13_lv_nmos w=8u l=0.13u
xdegen degen out vss rppd w=0.5u l=4.65u $ 2.5 kohm
xbias x bias vdd vdd sg13_lv_pmos w=16u l=0.5u $ 20 ua
xload x loadac vss rppd w=0.5u l=29.3u $ 15 kohm
xloadac vss loadac vss vss sg13_lv_nmos w=10u l=10u m=4 $ 6 pf of gate
xshift shiftsw x gate vss sg13_lv_nmos w=2u l=0.13u
xshiftswitch shiftsw en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpull gate vss vss rppd w=0.5u l=78.5u $ 40 kohm
xoff gate en_b vss vss sg13_lv_nmos w=1u l=0.13u
xpass out gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={passes}
.ends replica_sink

* comparator, out_b low while plus is above minus
* The second stage gives full swing whatever the input common mode, which the amplifier alone does not.
.subckt replica_compare plus minus out_b en_b nbias vdd vss
xamp plus minus first nbias vdd vss replica_amp_n
xclear first en_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ starts out_b high, so nothing passes as en rises
xgain out_b first vdd vdd sg13_lv_pmos w=1u l=0.13u
xsink out_b nbias vss vss sg13_lv_nmos w=1u l=2u
.ends replica_compare

* comparator, out_b low while (plus1 - minus1) + (plus2 - minus2) is above zero
.subckt replica_compare_difference plus1 minus1 plus2 minus2 out_b en_b nbias vdd vss
xamp plus1 minus1 plus2 minus2 first nbias vdd vss replica_dda_n
xclear first en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xgain out_b first vdd vdd sg13_lv_pmos w=1u l=0.13u
xsink out_b nbias vss vss sg13_lv_nmos w=1u l=2u
.ends replica_compare_difference

.subckt replica_inverter out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends replica_inverter

.subckt replica_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends replica_nor
