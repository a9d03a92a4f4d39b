.subckt lane ck_pad rst en b0 b1 b2 b3 b4 b5 b6 b7 code7 code6 code5 code4 code3 code2 code1 code0
+ sel0 sel1 sel2 sel3 sel4 swap strobe padp padn bias_ok det_out c312p
+ vdd_input vdd_corrector vdd_divider vdd_select vdd_bridge vdd_replica vdd_detector vss

* one supply a block group, so the bench can split the energy
xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n
+ vdd_input vdd_corrector vdd_divider vss clocking
xdetector ckp ckn swap strobe det_out vdd_detector vss duty_detector
xserialiser b0 b1 b2 b3 b4 b5 b6 b7 ckp ckn c625p c625n c312p c312n main post vdd_divider vss serialiser
xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd_select vdd_bridge vdd_replica vss driver
.ends lane
