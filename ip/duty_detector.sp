.subckt duty_detector ckp ckn swap strobe det_out vdd vss
* junction areas are left at zero, so the kit model derives them from w and ng (pre-layout estimate)

* averaging, two poles a side
* The second resistor is five times the first and its capacitor a fifth with the preamplifier's gate,
* so the second pole loads the first little. The poles land near 6 to 10 and 16 to 23 ns across the corners,
* which settles the step between codes 0 and 255 to 1 mv in 105 to 160 ns and leaves at most 0.3 mv of ripple
* at the strobe.
xrp1 ckp avgp1 vss rppd w=0.5u l=38.5u $ 20 kohm, the only load on ckp apart from its wire
xcp1 avgp1 vss cap_cmim w=19.9u l=19.9u $ 0.6 pf, 12 ns with xrp1
xrp2 avgp1 avgp vss rppd w=0.5u l=192u $ 100 kohm, five times xrp1 so the second pole barely loads the first
xcp2 avgp vss cap_cmim w=7u l=7u $ 75 ff, the preamplifier gate and switches add about 35 ff at tt
xrn1 ckn avgn1 vss rppd w=0.5u l=38.5u $ same as xrp1
xcn1 avgn1 vss cap_cmim w=19.9u l=19.9u $ same as xcp1
xrn2 avgn1 avgn vss rppd w=0.5u l=192u $ same as xrp2
xcn2 avgn vss cap_cmim w=7u l=7u $ same as xcp2

* swap control
xswapp swap_b swap vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ swap is static during a search, so a small inverter drives the switch gates
xswapn swap_b swap vss vss sg13_lv_nmos w=0.3u l=0.13u

* swap switch, straight while swap is low
* Both averaged nodes see one switch turning on and one turning off at each change of swap, so the
* injected charge is common mode.
xstraightpn inp swap_b avgp vss sg13_lv_nmos w=1u l=0.13u $ at ss and -40 c the minimum width let inp lag avgp by 0.3 mv on the offset ramp
xstraightpp inp swap avgp vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos, both are weak at the 0.57 v common mode
xstraightnn inn swap_b avgn vss sg13_lv_nmos w=1u l=0.13u
xstraightnp inn swap avgn vdd sg13_lv_pmos w=2u l=0.13u
xcrosspn inp swap avgn vss sg13_lv_nmos w=1u l=0.13u
xcrosspp inp swap_b avgn vdd sg13_lv_pmos w=2u l=0.13u
xcrossnn inn swap avgp vss sg13_lv_nmos w=1u l=0.13u
xcrossnp inn swap_b avgp vdd sg13_lv_pmos w=2u l=0.13u

* preamplifier
* The tail is a resistor because the input common mode is only vdd/2. The cascodes hold the pair's drains
* still, so the swing that the latch kicks onto prep and prem does not reach inp and inn through the pair's
* gate-drain capacitance. Without them that charge left about 0.5 mv of ripple at the strobe at ss and 125 c.
xpairp midm inp tail vss sg13_lv_nmos w=8u l=0.5u $ long and wide for matching, 16 ua a side at tt
xpairn midp inn tail vss sg13_lv_nmos w=8u l=0.5u $ same as xpairp
xcascp prem vdd midm vss sg13_lv_nmos w=4u l=0.13u $ gate at vdd needs no bias, holds midm near 0.65 v at tt
xcascn prep vdd midp vss sg13_lv_nmos w=4u l=0.13u $ same as xcascp
xtail tail vss vss rppd w=0.5u l=15.4u $ 8 kohm, 32 ua at the 0.26 v tail of tt
xloadp vdd prem vss rppd w=0.5u l=28.8u $ 15 kohm, outputs near 0.96 v at tt, and the pair keeps 0.1 to 0.2 v across it with the whole tail on one side
xloadn vdd prep vss rppd w=0.5u l=28.8u $ same as xloadp

* strobe buffer
xstrobep1 strobe_b strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ light load on the strobe line
xstroben1 strobe_b strobe vss vss sg13_lv_nmos w=0.3u l=0.13u
xstrobep2 clock strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ fanout 3 into the latch clock gates
xstroben2 clock strobe_b vss vss sg13_lv_nmos w=1u l=0.13u

* strobed latch, reset while the strobe is low
* The input device on prep discharges side_p, so dec_p falls first when inp is above inn.
xlatchtail common clock vss vss sg13_lv_nmos w=2u l=0.13u $ triode switch, about as wide as the pair
xlatchinp side_p prep common vss sg13_lv_nmos w=1u l=0.13u $ short input devices for speed, the preamplifier's gain hides their offset
xlatchinn side_n prem common vss sg13_lv_nmos w=1u l=0.13u $ same as xlatchinp
xlatchnp dec_p dec_n side_p vss sg13_lv_nmos w=1u l=0.13u $ regeneration
xlatchnn dec_n dec_p side_n vss sg13_lv_nmos w=1u l=0.13u
xlatchpp dec_p dec_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ regeneration
xlatchpn dec_n dec_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xresetp dec_p clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge
xresetn dec_n clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xresetsp side_p clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clears the inner nodes so no decision is remembered
xresetsn side_n clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output latch, static cmos
* Inverters stand between the strobed latch and the nor pair, because a nand's input capacitance
* follows its stored state and gave the strobed latch about 7 mv of hysteresis.
xsetinvp set dec_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same load on dec_p and dec_n whatever is held
xsetinvn set dec_p vss vss sg13_lv_nmos w=0.3u l=0.13u
xclearinvp clear dec_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclearinvn clear dec_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xheldp1 heldstack clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor, twice the series pmos
xheldp2 held held_b heldstack vdd sg13_lv_pmos w=1.2u l=0.13u
xheldn1 held clear vss vss sg13_lv_nmos w=0.3u l=0.13u
xheldn2 held held_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xheldbp1 heldbstack set vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ same as the held nor
xheldbp2 held_b held heldbstack vdd sg13_lv_pmos w=1.2u l=0.13u
xheldbn1 held_b set vss vss sg13_lv_nmos w=0.3u l=0.13u
xheldbn2 held_b held vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffer
xoutp1 out_b held vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small first stage
xoutn1 out_b held vss vss sg13_lv_nmos w=0.3u l=0.13u
xdummyp1 dummy held_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ loads held_b as out_b loads held
xdummyn1 dummy held_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xoutp2 det_out out_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the wire to the logic
xoutn2 det_out out_b vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
xwirep avgp vss cparasitic c=2f $ 10 um from the filter to the switch
xwiren avgn vss cparasitic c=2f
xwireout det_out vss cparasitic c=10f $ 50 um to the logic's input flop
.ends duty_detector
