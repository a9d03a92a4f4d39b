.subckt pad pad core vdd vss

* esd clamps
xclampvdd vdd pad vss diodevdd_2kv
xclampvss vdd pad vss diodevss_2kv

* pad capacitance
* The kit's bondpad model is empty, so a cmim stands in for the pad metal. The two diodes give
* 52 fF at 0.6 V and the cmim 149 fF, 200 fF in all.
xpadcap pad vss cap_cmim w=9.9u l=9.9u

* pad metal
xmetal pad core vss rsil w=10u l=1u $ 1.6 ohm, short wide strap to the core
.ends pad
