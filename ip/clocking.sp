.subckt clocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd_input vdd_corrector vdd_divider vss
xreceiver ck_pad ck vdd_input vss clk_in
xcorrector ck code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn vdd_corrector vss dcc
xdivider ckp ckn rst c625p c625n c312p c312n vdd_divider vss clk_div
.ends clocking
