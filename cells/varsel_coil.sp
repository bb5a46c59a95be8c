* Lumped coil, Q = 15 at 60 GHz
.subckt varsel_coil a b l=100p
lcoil a mid {l}
rloss mid b {2*3.14159265*60e9*l/15}
.ends varsel_coil
