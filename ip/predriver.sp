.subckt predriver d dp dn vdd vss weight=1
* Devices are unit sizes times weight, so every segment has the same fanouts and delay. Junction areas
* are the model's pre-layout estimate from w and ng.

* input levelling
* Every segment's input carries 17 units of the first stages, its own weight in the real stages and
* the rest in dummies, so that seg_select sees the same load in each segment and the five segments switch
* together. The dummies copy the two first stages with their loads, as a gate capacitor for the slow
* stage and a loaded inverter for the fast one, so the dummy input carries the same miller charge.
xlevelslowp vdd d vdd vdd sg13_lv_pmos w=0.3u l=0.14u ng=1 m={17-weight} $ gate of xslowp
xlevelslown vss d vss vss sg13_lv_nmos w=0.15u l=0.23u ng=1 m={17-weight} $ gate of xslown
xlevelfirstp level d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={17-weight} $ copy of xfirstp
xlevelfirstn level d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={17-weight} $ copy of xfirstn
xlevelloadp vdd level vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={17-weight} $ gate of xsecondp
xlevelloadn vss level vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={17-weight} $ gate of xsecondn

* in-phase path, one slow stage
xslowp dpearly d vdd vdd sg13_lv_pmos w=0.3u l=0.14u ng=1 m={weight} $ fanout 6 and long channels match two fast stages
xslown dpearly d vss vss sg13_lv_nmos w=0.15u l=0.23u ng=1 m={weight} $ l sets the rising crossing of dp against dn

* inverted path, two fast stages
xfirstp dnfirst d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={weight} $ fanout 2
xfirstn dnfirst d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={weight}
xsecondp dnearly dnfirst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={weight} $ fanout 2
xsecondn dnearly dnfirst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={weight}

* output stages
xoutpp dp dpearly vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m={weight} $ fanout 4 into the last stage and its cancellers
xoutpn dp dpearly vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={weight}
xoutnp dn dnearly vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m={weight}
xoutnn dn dnearly vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={weight}
.ends predriver
