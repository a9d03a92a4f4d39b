.subckt replica en ct von_n voff_n von_p voff_p bias_ok vdd vss
* junction areas are the model's pre-layout estimate from w and ng

* enable
xenablep en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives a dozen small gates
xenablen en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference ladder
* every tap is a fixed fraction of vdd, so the pad levels, the centre tap and the 100 mv half-load
* target follow the supply as the bridge's common mode does. names give the tap at 1.2 v.
xladder0 vdd tap950 vss rppd w=1u l=194.4u $ 50 kohm, 5 ua down the ladder
xladder1 tap950 tap800 vss rppd w=1u l=116.55u $ 30 kohm
xladder2 tap800 tap715 vss rppd w=1u l=65.93u $ 17 kohm
xladder3 tap715 tap700 vss rppd w=1u l=11.41u $ 3 kohm, 15 mv
xladder4 tap700 tap685 vss rppd w=1u l=11.41u
xladder5 tap685 tap640 vss rppd w=1u l=34.77u $ 9 kohm, 45 mv
xladder6 tap640 tap600 vss rppd w=1u l=30.88u $ 8 kohm, 40 mv
xladder7 tap600 tap560 vss rppd w=1u l=30.88u
xladder8 tap560 tap515 vss rppd w=1u l=34.77u
xladder9 tap515 tap500 vss rppd w=1u l=11.41u
xladder10 tap500 tap485 vss rppd w=1u l=11.41u
xladder11 tap485 tap400 vss rppd w=1u l=65.93u
xladder12 tap400 tap250 vss rppd w=1u l=116.55u
xladder13 tap250 vss vss rppd w=1u l=194.4u

* bias current
* the bias stays on while en is low, so the integrators can hold their start points.
xbiasres vdd bias_n vss rppd w=0.5u l=295u $ 150 kohm, 5 ua into the diode
xbiasdiode bias_n bias_n vss vss sg13_lv_nmos w=4u l=2u $ long for matching, 5 ua
xbiasmirror bias_p bias_n vss vss sg13_lv_nmos w=2u l=2u $ 2.5 ua
xbiaspdiode bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=2u
xdrivenmirror bias_driver_p bias_n vss vss sg13_lv_nmos w=2u l=2u $ 2.5 ua into each driver diode
xdrivepdiode bias_driver_p bias_driver_p vdd vdd sg13_lv_pmos w=2u l=1u $ unit of the drivers' 20 ua sources
xdrivepmirror bias_driver_n bias_p vdd vdd sg13_lv_pmos w=8u l=2u
xdrivendiode bias_driver_n bias_driver_n vss vss sg13_lv_nmos w=1u l=1u

* cascode bias of the drivers' folds
* a diode of the fold's length at about its current density, so the bias follows the fold's vgs at
* every corner, and a resistor that keeps the sink or source under the fold out of triode.
xcascodenmirror cascode_n bias_p vdd vdd sg13_lv_pmos w=8u l=2u $ 2.5 ua
xcascodenres cascode_n cascoden_diode vss rppd w=0.5u l=141.6u $ 72 kohm, 0.18 v at 2.5 ua
xcascodendiode cascoden_diode cascoden_diode vss vss sg13_lv_nmos w=4u l=0.13u $ the fold's length, near its density
xcascodepmirror cascode_p bias_n vss vss sg13_lv_nmos w=2u l=2u $ 2.5 ua
xcascodepres cascodep_diode cascode_p vss rppd w=0.5u l=141.6u
xcascodepdiode cascodep_diode cascodep_diode vdd vdd sg13_lv_pmos w=8u l=0.13u

* replica unit
* one bridge unit, on along padp's pmos and padn's nmos. its load is 31 times the pad's 50 ohm, split
* in two halves whose midpoint is the bridge's own centre tap, so each device sees the bridge's vds.
xsourcep unitp von_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ the bridge's unit
xsinkp unitp voff_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsourcen unitn voff_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsinkn unitn von_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xloadp unitp ct vss rppd w=1.28u l=3.58u $ 775 ohm, the back termination's length at 1/15.5 of its width
xloadn ct unitn vss rppd w=1.28u l=3.58u
xwirect ct vss cparasitic c=10f $ 100 um sense line from the bridge
xwiretap tap600 vss cparasitic c=5f $ 50 um of tap line to three amplifiers

* off sense
* eight units in parallel at each off level, drains at the pad level where the bridge's off device
* sits. the split resistor sets the off current, 0.42 vdd over 62.5 kohm for 8 units, 1 ua a unit,
* and its midpoint halves the swing the integrator sees.
xoffsensen sensen voff_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 $ unit size, eight for a short resistor
xoffloadn vdd halfn vss rppd w=0.5u l=61.3u $ 31 kohm
xoffloadn2 halfn sensen vss rppd w=0.5u l=61.3u
xoffsensep sensep voff_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=8
xoffloadp sensep halfp vss rppd w=0.5u l=61.3u
xoffloadp2 halfp vss vss rppd w=0.5u l=61.3u

* level shift for the off n integrator
* halfn rises to vdd when the off current is far below its target, and there the integrator's first
* stage could no longer turn its second stage on. both inputs therefore come down one vgs.
xshiftsense vdd halfn halfn_low vss sg13_lv_nmos w=4u l=1u $ matched pair, 4 um2
xshifttap vdd tap950 tap950_low vss sg13_lv_nmos w=4u l=1u
xshiftsensebias halfn_low bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua
xshifttapbias tap950_low bias_n vss vss sg13_lv_nmos w=1u l=2u

* loop integrators
* each starts near its working point from a tap. the off n loop starts above its target, where its
* first stage has room to act, and the on loops just below theirs, where the on current is low.
xloopvoffn halfn_low tap950_low drive_voff_n tap950 en en_b bias_n vdd vss replica_integrator_n side=51.6u $ 4 pf, 1.7 mhz
xloopvoffp halfp tap250 drive_voff_p tap400 en en_b bias_p vdd vss replica_integrator_p side=51.6u $ 4 pf, 2.2 mhz
xloopvonn unitn tap500 tap600 ct drive_von_n tap250 en en_b bias_p vdd vss replica_integrator_difference side=25.8u $ 1 pf, 1.2 mhz
xloopvonp ct tap600 drive_von_p tap950 en en_b bias_n vdd vss replica_integrator_n side=51.6u $ 4 pf, 3 mhz through the bridge's gain of 9

* level drivers
* the pass devices carry the last stage's switching current, up to 0.24 ma on the n pair and 0.44 ma on
* the p pair with every unit toggling. each pass carries 16 times its diode's current, up to 16 times
* its bias, and a larger ratio leaves the pass gate's pole too close to the crossover. the p pair carries
* more current, and more bias there keeps the common mode up at ss, where the p levels sag most.
xdrivevonn drive_von_n von_n en bias_driver_n cascode_n vdd vss replica_source passes=16 ratio=16 biasm=3 $ 60 ua
xdrivevoffp drive_voff_p voff_p en bias_driver_n cascode_n vdd vss replica_source passes=32 ratio=16 biasm=4 $ 80 ua
xdrivevoffn drive_voff_n voff_n en_b bias_driver_p cascode_p vdd vss replica_sink passes=24 ratio=16 biasm=3 $ 60 ua
xdrivevonp drive_von_p von_p en_b bias_driver_p cascode_p vdd vss replica_sink passes=32 ratio=16 biasm=6 $ 120 ua
xwiredrive0 drive_von_n vss cparasitic c=5f $ 50 um from each integrator to its driver
xwiredrive1 drive_voff_n vss cparasitic c=5f
xwiredrive2 drive_von_p vss cparasitic c=5f
xwiredrive3 drive_voff_p vss cparasitic c=5f

* safe state
* the centre tap waits at its target, so the line's common mode is already there when en rises
xsafevonn von_n en_b vss vss sg13_lv_nmos w=2u l=0.13u $ holds the level against leakage only
xsafect ct en_b tap600 vss sg13_lv_nmos w=1u l=0.13u $ 10 kohm, against the pads' leakage only
xsafevoffn voff_n en_b vss vss sg13_lv_nmos w=2u l=0.13u
xsafevonp von_p en vdd vdd sg13_lv_pmos w=4u l=0.13u
xsafevoffp voff_p en vdd vdd sg13_lv_pmos w=4u l=0.13u

* decoupling
* each transition takes the same charge from an on level as it gives to the paired off level, so most
* of the capacitance sits between the pair, where it counts four times per area against that charge.
xpairn von_n voff_n cap_cmim w=57.7u l=57.7u m=3 $ 15 pf, 96 fc a transition moves each level 3 mv
xpairp voff_p von_p cap_cmim w=57.7u l=57.7u m=6 $ 30 pf, 176 fc a transition
xgroundvonn von_n vss cap_cmim w=40.8u l=40.8u $ 2.5 pf for the common mode
xgroundvoffn voff_n vss cap_cmim w=40.8u l=40.8u
xgroundvonp von_p vss cap_cmim w=57.7u l=57.7u $ 5 pf
xgroundvoffp voff_p vss cap_cmim w=57.7u l=57.7u
xwirevonn von_n vss cparasitic c=10f $ 100 um level bus to the bridge
xwirevoffn voff_n vss cparasitic c=10f
xwirevonp von_p vss cparasitic c=10f
xwirevoffp voff_p vss cparasitic c=10f

* window comparators
* each output is low while its condition holds
xctlow ct tap560 ctabove_b bias_n vdd vss replica_compare
xcthigh tap640 ct ctbelow_b bias_n vdd vss replica_compare
xonlow unitp tap685 tap515 unitn onabove_b bias_n vdd vss replica_compare_difference
xonhigh tap715 unitp unitn tap485 onbelow_b bias_n vdd vss replica_compare_difference

* bias_ok
xctgood ctabove_b ctbelow_b ctgood vdd vss replica_nor
xongood onabove_b onbelow_b ongood vdd vss replica_nor
xgoodp0 good_b ctgood vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static gate, minimum size
xgoodp1 good_b ongood vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgoodp2 good_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgoodn0 good_b ctgood stack1 vss sg13_lv_nmos w=1u l=0.13u $ three in series
xgoodn1 stack1 ongood stack2 vss sg13_lv_nmos w=1u l=0.13u
xgoodn2 stack2 en vss vss sg13_lv_nmos w=1u l=0.13u

* dwell
* the windows must hold for about 450 ns at tt before bias_ok rises, so the loops' passes through them
* during start-up do not show. with 150 ns the centre tap of one mismatch sample at ss overshot its
* window 126 ns after bias_ok rose, and with 50 ns one at tt did so at 100 ns. before the rise any miss
* clears the dwell at once. after it a miss must last about a microsecond, because a step in the data's
* activity sags the levels for the few hundred ns the loops take to restore them, and one tt mismatch
* sample left its on window about 35 ns into the prbs.
xdwellsource dwellsource bias_p vdd vdd sg13_lv_pmos w=4u l=2u $ 1.25 ua
xdwellswitch dwell good_b dwellsource vdd sg13_lv_pmos w=1u l=0.13u
xdwellclear dwell good_b clearfast vss sg13_lv_nmos w=1u l=0.13u
xdwellclearfast clearfast dwell_b vss vss sg13_lv_nmos w=1u l=0.13u $ only while bias_ok is low
xdwellclearslow dwell good_b clearslow vss sg13_lv_nmos w=1u l=0.13u
xdwellsink clearslow bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua, as the charge
xdwellreset dwell en_b vss vss sg13_lv_nmos w=1u l=0.13u $ en low clears it at once, so a new start waits the whole dwell
xdwellcap vss dwell vss vss sg13_lv_nmos w=4u l=4u m=9 $ 1.8 pf of gate
xdwellbuffer dwell_b dwell vdd vss replica_inverter
xokbuffer bias_ok dwell_b vdd vss replica_inverter
.ends replica

* integrator, output rises with plus
* two stages, so the first stage's output sits at its mirror's voltage whatever the output level, and
* the amplifier has no systematic offset. the resistor cancels most of the miller zero.
.subckt replica_integrator_n plus minus out start en en_b bias_n vdd vss side=51.6u
xtail tail bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua
xminus mirror minus tail vss sg13_lv_nmos w=4u l=2u $ 8 um2 for a few mv of offset
xplus first plus tail vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xload first mirror vdd vdd sg13_lv_pmos w=4u l=1u
xsecond out first secondtop vdd sg13_lv_pmos w=32u l=1u $ the mirror's current density at 5 ua
xsink out bias_n sinkfoot vss sg13_lv_nmos w=1u l=2u m=4 $ 5 ua, so the miller zero stays above 20 mhz
xsecondswitch secondtop en_b vdd vdd sg13_lv_pmos w=8u l=0.13u $ the second stage is off while en is low
xsinkswitch sinkfoot en vss vss sg13_lv_nmos w=2u l=0.13u
xzero out zero vss rppd w=0.5u l=15.5u $ 8 kohm, near one over the second stage's gm at every corner
xint zero first cap_cmim w={side} l={side}

* start point while en is low
* the second stage is off and the first stage's output is tied to its mirror, so the tap that holds the
* start point carries no current, and the output leaves it without a jump when en rises.
xholdfirst first en mirror vdd sg13_lv_pmos w=1u l=0.13u $ switches, minimum size
xholdn out en_b start vss sg13_lv_nmos w=1u l=0.13u
xholdp out en start vdd sg13_lv_pmos w=1u l=0.13u
.ends replica_integrator_n

* integrator, output rises with plus
.subckt replica_integrator_p plus minus out start en en_b bias_p vdd vss side=51.6u
xtail tail bias_p vdd vdd sg13_lv_pmos w=4u l=2u $ 1.25 ua
xminus mirror minus tail tail sg13_lv_pmos w=8u l=2u $ well at the source for input headroom
xplus first plus tail tail sg13_lv_pmos w=8u l=2u
xmirror mirror mirror vss vss sg13_lv_nmos w=2u l=1u
xload first mirror vss vss sg13_lv_nmos w=2u l=1u
xsecond out first secondfoot vss sg13_lv_nmos w=16u l=1u $ the mirror's current density at 5 ua
xsource out bias_p sourcetop vdd sg13_lv_pmos w=4u l=2u m=4 $ 5 ua
xsecondswitch secondfoot en vss vss sg13_lv_nmos w=4u l=0.13u $ the second stage is off while en is low
xsourceswitch sourcetop en_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xzero out zero vss rppd w=0.5u l=15.5u $ 8 kohm
xint zero first cap_cmim w={side} l={side}

* start point while en is low
xholdfirst first en_b mirror vss sg13_lv_nmos w=1u l=0.13u $ switches, minimum size
xholdn out en_b start vss sg13_lv_nmos w=1u l=0.13u
xholdp out en start vdd sg13_lv_pmos w=1u l=0.13u
.ends replica_integrator_p

* integrator, output rises with (plus1 - minus1) + (plus2 - minus2)
.subckt replica_integrator_difference plus1 minus1 plus2 minus2 out start en en_b bias_p vdd vss side=25.8u
xtail1 tail1 bias_p vdd vdd sg13_lv_pmos w=4u l=2u $ 1.25 ua a pair
xtail2 tail2 bias_p vdd vdd sg13_lv_pmos w=4u l=2u
xminus1 mirror minus1 tail1 tail1 sg13_lv_pmos w=8u l=2u $ well at the source for input headroom
xplus1 first plus1 tail1 tail1 sg13_lv_pmos w=8u l=2u
xminus2 mirror minus2 tail2 tail2 sg13_lv_pmos w=8u l=2u
xplus2 first plus2 tail2 tail2 sg13_lv_pmos w=8u l=2u
xmirror mirror mirror vss vss sg13_lv_nmos w=8u l=4u $ 32 um2, each pair's gm is half the mirror's, so its mismatch counts twice
xload first mirror vss vss sg13_lv_nmos w=8u l=4u
xsecond out first secondfoot vss sg13_lv_nmos w=8u l=4u m=4 $ the mirror's current density at 5 ua
xsource out bias_p sourcetop vdd sg13_lv_pmos w=4u l=2u m=4 $ 5 ua
xsecondswitch secondfoot en vss vss sg13_lv_nmos w=4u l=0.13u $ the second stage is off while en is low
xsourceswitch sourcetop en_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xzero out zero vss rppd w=0.5u l=15.5u $ 8 kohm
xint zero first cap_cmim w={side} l={side}

* start point while en is low
xholdfirst first en_b mirror vss sg13_lv_nmos w=1u l=0.13u $ switches, minimum size
xholdn out en_b start vss sg13_lv_nmos w=1u l=0.13u
xholdp out en start vdd sg13_lv_pmos w=1u l=0.13u
.ends replica_integrator_difference

* sourcing level, pmos pass mirrored from a folded cascode
* the sense device works as a common gate stage from the level, so the level sits one vsg and one
* degeneration drop above set. the fold takes what the sense leaves of the sink current into a diode
* that the pass mirrors, so the pass gate reaches vdd when the level is high and the pass carries
* ratio times the diode's current, with no threshold between the sense node and the gate. the sense
* is six fingers, because one 48 um finger reads about 0.25 v more threshold in the kit's model.
.subckt replica_source set out en bias cascode vdd vss passes=16 ratio=16 biasm=3
xsense x set degen degen sg13_lv_pmos w=8u l=0.13u m=6 $ weak inversion for a low vsg, so the level reaches low
xdegen out degen vss rppd w=1u l=1.67u $ 500 ohm, sets the loop gain with the ratio
xsink x bias sinkfoot vss sg13_lv_nmos w=1u l=1u m={8*biasm} $ 20 ua a bias step, caps the pass at ratio times it
xsinkswitch sinkfoot en vss vss sg13_lv_nmos w=8u l=0.13u $ off while en is low, when the level is held at a rail
xfold gate cascode x vss sg13_lv_nmos w=8u l=0.13u $ wide, so x stays low and the sense keeps its vsd
xdiode gate gate vdd vdd sg13_lv_pmos w={4u*passes/ratio} l=0.13u ng=1 $ the pass's length, for a true ratio
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xpass out gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m={passes} $ 0.5 ma of switching load at 0.35 v vsd
.ends replica_source

* sinking level, nmos pass mirrored from a folded cascode
.subckt replica_sink set out en_b bias cascode vdd vss passes=16 ratio=16 biasm=3
xsense x set degen vss sg13_lv_nmos w=8u l=0.13u m=6 $ weak inversion for a low vgs against the body effect
xdegen degen out vss rppd w=1u l=0.69u $ 250 ohm, as the body effect already takes some gain
xsource x bias sourcetop vdd sg13_lv_pmos w=2u l=1u m={8*biasm} $ 20 ua a bias step
xsourceswitch sourcetop en_b vdd vdd sg13_lv_pmos w=16u l=0.13u $ off while en is low
xfold gate cascode x x sg13_lv_pmos w=8u l=0.13u m=2 $ well at the source, so x stays high
xdiode gate gate vss vss sg13_lv_nmos w={2u*passes/ratio} l=0.13u ng=1 $ the pass's length
xoff gate en_b vss vss sg13_lv_nmos w=1u l=0.13u
xpass out gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={passes} $ 0.5 ma of switching load
.ends replica_sink

* comparator, out_b low while plus is above minus
* the second stage gives full swing whatever the input common mode, which the amplifier alone does not.
.subckt replica_compare plus minus out_b bias_n vdd vss
xamp plus minus first bias_n vdd vss replica_amplifier
xgain out_b first vdd vdd sg13_lv_pmos w=1u l=0.13u
xsink out_b bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua
.ends replica_compare

* comparator, out_b low while (plus1 - minus1) + (plus2 - minus2) is above zero
.subckt replica_compare_difference plus1 minus1 plus2 minus2 out_b bias_n vdd vss
xamp plus1 minus1 plus2 minus2 first bias_n vdd vss replica_difference_amplifier
xgain out_b first vdd vdd sg13_lv_pmos w=1u l=0.13u
xsink out_b bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua
.ends replica_compare_difference

* amplifier, output rises with plus
.subckt replica_amplifier plus minus out bias_n vdd vss
xtail tail bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua
xplus mirror plus tail vss sg13_lv_nmos w=4u l=2u $ as the integrators' pairs
xminus out minus tail vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xout out mirror vdd vdd sg13_lv_pmos w=4u l=1u
.ends replica_amplifier

* difference amplifier, output rises with (plus1 - minus1) + (plus2 - minus2)
* the sign is right while neither pair is driven hard past its linear range, which the centre tap
* window guarantees whenever bias_ok can rise.
.subckt replica_difference_amplifier plus1 minus1 plus2 minus2 out bias_n vdd vss
xtail1 tail1 bias_n vss vss sg13_lv_nmos w=1u l=2u $ 1.25 ua a pair
xtail2 tail2 bias_n vss vss sg13_lv_nmos w=1u l=2u
xplus1 mirror plus1 tail1 vss sg13_lv_nmos w=4u l=2u
xminus1 out minus1 tail1 vss sg13_lv_nmos w=4u l=2u
xplus2 mirror plus2 tail2 vss sg13_lv_nmos w=4u l=2u
xminus2 out minus2 tail2 vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u $ both pairs' current
xout out mirror vdd vdd sg13_lv_pmos w=4u l=1u
.ends replica_difference_amplifier

.subckt replica_inverter out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static logic, minimum size
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends replica_inverter

.subckt replica_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u $ two in series
xpb out b mid vdd sg13_lv_pmos w=1u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends replica_nor
