* two coupled sections behind a series resistor
.subckt line inp inn outp outn
rp inp midp 1
rn inn midn 1
tfirstp midp 0 outp 0 z0=50 td=2.5e-09 rel=10
TSECONDN midn 0 outn 0 Z0=70 TD=4e-10
tpair midp midn outp outn z0=300 td=2.5e-09 rel=10
.ends line
