.subckt serialiser b0 b1 b2 b3 b4 b5 b6 b7 ckp ckn c625p c625n c312p c312n main post vdd vss

* 8:4, captures the byte on the falling edge of c312p
x84a b0 b4 c312n c312p even0 unused0 vdd vss latch_mux drive=1
x84b b2 b6 c312n c312p even1 unused1 vdd vss latch_mux drive=1
x84c b1 b5 c312n c312p odd0 unused2 vdd vss latch_mux drive=1
x84d b3 b7 c312n c312p odd1 unused3 vdd vss latch_mux drive=1

* 4:2 on the rising edge of c625p
x42even even0 even1 c625p c625n even odd_unused0 vdd vss latch_mux drive=1
x42odd odd0 odd1 c625p c625n odd odd_unused1 vdd vss latch_mux drive=1

* main 2:1 on the rising edge of ckp
xmain even odd ckp ckn main main_odd vdd vss latch_mux drive=3

* post 2:1, main one ui later
* the retimer takes q_odd of the main 2:1 while ckp is high and drives the post mux, which sends it while ckp
* is low; the post even input is the main even input, captured on the same rising edge, so the lag is set by
* ckp alone
xretimer main_odd ckp ckn retimed vdd vss retimer
xpost retimed even ckp ckn post post_odd vdd vss latch_mux_post drive=3

* wiring
xw1 c312p vss cparasitic c=12f $ 60 um across the four 8:4 cells
xw2 c312n vss cparasitic c=12f $ 60 um across the four 8:4 cells
xw3 c625p vss cparasitic c=6f $ 30 um to the two 4:2 cells
xw4 c625n vss cparasitic c=6f $ 30 um to the two 4:2 cells
xw5 ckp vss cparasitic c=7f $ 35 um to both 2:1 cells and the retimer
xw6 ckn vss cparasitic c=7f $ 35 um to both 2:1 cells and the retimer
xw7 even0 vss cparasitic c=4f $ 20 um from 8:4 to 4:2
xw8 even1 vss cparasitic c=4f $ 20 um from 8:4 to 4:2
xw9 odd0 vss cparasitic c=4f $ 20 um from 8:4 to 4:2
xw10 odd1 vss cparasitic c=4f $ 20 um from 8:4 to 4:2
xw11 even vss cparasitic c=4f $ 20 um to both 2:1 cells
xw12 odd vss cparasitic c=3f $ 15 um to the main 2:1
xw13 main_odd vss cparasitic c=1f $ 5 um to the retimer beside the main 2:1
xw14 retimed vss cparasitic c=2f $ 10 um to the post 2:1
.ends serialiser
