* varsel_trsw, a small extraction for the coupling reader
.subckt varsel_trsw ant out ctl src gnd
X0 src g ant gnd sg13_lv_nmos w=2u l=0.13u
C1 ant src 10f
Cw7 SRC ANT 2.5e-15
C3 ant gnd 24e-15
C4 src gnd
+ 38e-15
C5 ant ctl 0.3f
.ends
