* Coil, Q of 10 at 8.4 GHz
* Series loss sets Q = 30 and the shunt loss Q = 15, so together Q = 10.
.subckt coil a b l=1n
lcoil a mid {l}
rseries mid b {2*3.14159265*8.4e9*l/30}
rshunt a b {15*2*3.14159265*8.4e9*l}
.ends coil
