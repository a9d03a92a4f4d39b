.subckt driver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd_select vdd_bridge vdd_replica vss

* segment selects
xselect0 main post sel0 d0 vdd_select vss seg_select
xselect1 main post sel1 d1 vdd_select vss seg_select
xselect2 main post sel2 d2 vdd_select vss seg_select
xselect3 main post sel3 d3 vdd_select vss seg_select
xselect4 main post sel4 d4 vdd_select vss seg_select

* predrivers
xpredriver0 d0 dp0 dn0 vdd_select vss predriver weight=1
xpredriver1 d1 dp1 dn1 vdd_select vss predriver weight=2
xpredriver2 d2 dp2 dn2 vdd_select vss predriver weight=4
xpredriver3 d3 dp3 dn3 vdd_select vss predriver weight=8
xpredriver4 d4 dp4 dn4 vdd_select vss predriver weight=16

* bridge and levels
xbridge dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 von_n voff_n von_p voff_p corep coren ct vdd_bridge vss bridge
xreplica en ct von_n voff_n von_p voff_p bias_ok vdd_replica vss replica

* near-end pads
xpadp padp corep vdd_bridge vss pad
xpadn padn coren vdd_bridge vss pad

* wire loads
xwiremain main vss cparasitic c=15f $ 100 um feed to the five selects
xwirepost post vss cparasitic c=15f
xwired0 d0 vss cparasitic c=2f $ select to predriver, 10 um
xwired1 d1 vss cparasitic c=2f
xwired2 d2 vss cparasitic c=2f
xwired3 d3 vss cparasitic c=2f
xwired4 d4 vss cparasitic c=2f
xwiredp0 dp0 vss cparasitic c=1f $ predriver to segment, in proportion to the segment's span
xwiredn0 dn0 vss cparasitic c=1f
xwiredp1 dp1 vss cparasitic c=2f
xwiredn1 dn1 vss cparasitic c=2f
xwiredp2 dp2 vss cparasitic c=4f
xwiredn2 dn2 vss cparasitic c=4f
xwiredp3 dp3 vss cparasitic c=8f
xwiredn3 dn3 vss cparasitic c=8f
xwiredp4 dp4 vss cparasitic c=16f
xwiredn4 dn4 vss cparasitic c=16f
.ends driver
