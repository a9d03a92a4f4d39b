* a T element whose delay is a word
.subckt line inp inn outp outn
tfirstp inp 0 outp 0 z0=50 td=2.5e-09 rel=10
tfirstn inn 0 outn 0 z0=50 td=short rel=10
.ends line
