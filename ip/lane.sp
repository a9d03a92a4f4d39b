.subckt lane ck_pad rst en b0 b1 b2 b3 b4 b5 b6 b7 code7 code6 code5 code4 code3 code2 code1 code0
+ sel0 sel1 sel2 sel3 sel4 padp padn bias_ok c312p vdd vss
xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd vss clocking
xserialiser b0 b1 b2 b3 b4 b5 b6 b7 ckp ckn c625p c625n c312p c312n main post vdd vss serialiser
xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vss driver
.ends lane
