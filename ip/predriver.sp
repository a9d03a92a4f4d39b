.subckt predriver d dp dn vdd vss weight=1
* Devices are unit sizes times weight, so every segment has the same fanouts and delay. Junction areas
* are the model's pre-layout estimate from w and ng.

* input levelling
* Every segment's input carries 17 units of the input stage, its own weight in the real stage and the
* rest in dummies, so that seg_select sees the same load in each segment and the five segments switch
* together. A dummy is the input stage with the gates of both paths' first stages as its load, so that
* it carries the real stage's miller charge. With its output left free the four small segments reached
* dp 6 to 8 ps after segment 16 at tt, against 0.2 ps with the load.
xlevelinputp level d vdd vdd sg13_lv_pmos w=0.375u l=0.13u ng=1 m={17-weight} $ copy of xinputp
xlevelinputn level d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={17-weight} $ copy of xinputn
xlevelloadp vdd level vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m={17-weight} $ gates of xinphase1p and xinverted1p
xlevelloadn vss level vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={17-weight} $ gates of xinphase1n and xinverted1n

* input stage shared by both paths
* One small stage keeps the select's load at 0.525 um a unit, so its output still swings the full supply
* within a UI at ss. Its threshold against the select's edges moves the pulse-width distortion at the
* pad: with a 0.3 um pmos the high UI came out 25 to 60 ps long across corners, with 0.45 um 17 to 41 ps
* short. With the select's present mux this stage and both paths after it add -1 to +7 ps across
* corners, and the select's output nand sets the balance.
xinputp db d vdd vdd sg13_lv_pmos w=0.375u l=0.13u ng=1 m={weight} $ threshold trim, see above
xinputn db d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={weight} $ minimum width

* in-phase path, three stages
xinphase1p dpa db vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={weight} $ fanout 2.5
xinphase1n dpa db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={weight}
xinphase2p dpb dpa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m={weight} $ fanout 2
xinphase2n dpb dpa vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m={weight}
xinphase3p dp dpb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m={weight} $ fanout 7 into the last stage and its cancellers
xinphase3n dp dpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m={weight}

* inverted path, two stages
* The first stage runs at fanout 5 against the in-phase path's 2.5 and 2, so that its two stages take
* as long as the three in phase and dp and dn cross together.
xinverted1p dna db vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={weight} $ fanout 5
xinverted1n dna db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={weight}
xinverted2p dn dna vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m={weight} $ as xinphase3p
xinverted2n dn dna vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m={weight}
.ends predriver
