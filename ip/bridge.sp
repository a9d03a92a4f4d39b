.subckt bridge dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 von_n voff_n von_p voff_p padp padn ct vdd vss

* binary segments
xsegment0 dp0 dn0 von_n voff_n von_p voff_p padp padn vdd vss bridge_segment weight=1
xsegment1 dp1 dn1 von_n voff_n von_p voff_p padp padn vdd vss bridge_segment weight=2
xsegment2 dp2 dn2 von_n voff_n von_p voff_p padp padn vdd vss bridge_segment weight=4
xsegment3 dp3 dn3 von_n voff_n von_p voff_p padp padn vdd vss bridge_segment weight=8
xsegment4 dp4 dn4 von_n voff_n von_p voff_p padp padn vdd vss bridge_segment weight=16

* back termination
xtermp padp ct vss rppd w=20u l=3.58u $ 50 ohm with contacts, 0.2 ma/um at 4 ma
xtermn ct padn vss rppd w=20u l=3.58u $ same geometry as xtermp for matching
xcentre ct vss cap_cmim w=45u l=45u $ 3 pf holds the centre tap through a transition

* level decoupling
* The last stage's kicks move each pair of levels together, which the replica's pair capacitors do not
* hold. In short runs at ff_1v26_m40c, 10 pF from each level to ground here took the levels' ripple
* under prbs from 28 to 14 mV, and 5 pF left 17 mV.
xgroundonn von_n vss cap_cmim w=81.6u l=81.6u $ 10 pf
xgroundoffn voff_n vss cap_cmim w=81.6u l=81.6u $ 10 pf
xgroundonp von_p vss cap_cmim w=81.6u l=81.6u $ 10 pf
xgroundoffp voff_p vss cap_cmim w=81.6u l=81.6u $ 10 pf

* wire loads
xwirep padp vss cparasitic c=25f $ 100 um wide run to the pad
xwiren padn vss cparasitic c=25f
xwireonn von_n vss cparasitic c=20f $ 150 um level bus along the segments
xwireoffn voff_n vss cparasitic c=20f
xwireonp von_p vss cparasitic c=20f
xwireoffp voff_p vss cparasitic c=20f
.ends bridge

* one segment of weight units
* The bridge devices are current sources and are never switched off: their gates move between the
* replica's on and off levels, so the last stage inverters run between those levels as rails.
* Junction areas are the model's pre-layout estimate from w and ng.
.subckt bridge_segment dp dn von_n voff_n von_p voff_p padp padn vdd vss weight=1

* padp side
* The last stage pmos sit in wells at their own sources, which lowers their threshold where the
* source is only a replica level. The devices that pull a gate to its off level see little more than
* that level as gate drive (vsg of voff_p, or vgs of vdd less voff_n with the body at vss), and at
* ss_1v14_m40c the off levels sit near 0.48 and 0.65 V. Those devices are therefore the widest.
xsourcep padp gate_pp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m={weight} $ unit size shared with the replica
xsinkp padp gate_np vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={weight} $ unit size shared with the replica
xupperpp gate_pp dp voff_p voff_p sg13_lv_pmos w=6u l=0.13u ng=1 m={weight} $ off pull, vsg only voff_p, into a 4 um gate
xlowerpp gate_pp dp von_p vss sg13_lv_nmos w=3u l=0.13u ng=1 m={weight} $ on pull, source at von_p
xuppernp gate_np dp von_n von_n sg13_lv_pmos w=2u l=0.13u ng=1 m={weight} $ on pull, vsg only von_n
xlowernp gate_np dp voff_n vss sg13_lv_nmos w=3u l=0.13u ng=1 m={weight} $ off pull, source at voff_n raises its threshold

* padn side
xsourcen padn gate_pn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m={weight} $ mirror of the padp side
xsinkn padn gate_nn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={weight}
xupperpn gate_pn dn voff_p voff_p sg13_lv_pmos w=6u l=0.13u ng=1 m={weight}
xlowerpn gate_pn dn von_p vss sg13_lv_nmos w=3u l=0.13u ng=1 m={weight}
xuppernn gate_nn dn von_n von_n sg13_lv_pmos w=2u l=0.13u ng=1 m={weight}
xlowernn gate_nn dn voff_n vss sg13_lv_nmos w=3u l=0.13u ng=1 m={weight}

* feedthrough cancellation
* The last stage's input swings the full supply while its output moves less than 0.4 V, so over most of
* the input edge neither of its devices conducts and the gate net is kicked through their overlap and
* channel charge. Devices with drain and source on the gate net, driven from the opposite phase, inject
* the opposite charge at the same instant and push the gate the way it is going, from the predriver's
* supply rather than from the levels. They are 1.25 times the width they copy. In short runs at
* ss_1v14_m40c without the level decoupling, a quarter of that width left code 0 at -1.5 dB and a half
* at -0.5 dB. From three quarters up code 0 stayed near -0.35 dB, and the levels' sag under 1010 fell
* from 34 mV at three quarters to 20 mV at 1.25.
xcancelupperpp gate_pp dn gate_pp voff_p sg13_lv_pmos w=7.5u l=0.13u ng=1 m={weight} $ 1.25 times xupperpp
xcancellowerpp gate_pp dn gate_pp vss sg13_lv_nmos w=3.75u l=0.13u ng=1 m={weight} $ 1.25 times xlowerpp
xcanceluppernp gate_np dn gate_np von_n sg13_lv_pmos w=2.5u l=0.13u ng=1 m={weight}
xcancellowernp gate_np dn gate_np vss sg13_lv_nmos w=3.75u l=0.13u ng=1 m={weight}
xcancelupperpn gate_pn dp gate_pn voff_p sg13_lv_pmos w=7.5u l=0.13u ng=1 m={weight}
xcancellowerpn gate_pn dp gate_pn vss sg13_lv_nmos w=3.75u l=0.13u ng=1 m={weight}
xcanceluppernn gate_nn dp gate_nn von_n sg13_lv_pmos w=2.5u l=0.13u ng=1 m={weight}
xcancellowernn gate_nn dp gate_nn vss sg13_lv_nmos w=3.75u l=0.13u ng=1 m={weight}

* gate wires
xwirepp gate_pp vss cparasitic c={1f+0.8f*weight} $ short feed plus 8 um of strap a unit along the last stage
xwirenp gate_np vss cparasitic c={1f+0.8f*weight}
xwirepn gate_pn vss cparasitic c={1f+0.8f*weight}
xwirenn gate_nn vss cparasitic c={1f+0.8f*weight}
.ends bridge_segment
