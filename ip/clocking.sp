.subckt clocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd vss
xreceiver ck_pad ck vdd vss clk_in
xcorrector ck code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn vdd vss dcc
xdivider ckp ckn rst c625p c625n c312p c312n vdd vss clk_div
.ends clocking
