* mini stage for the measurement tests
.include ../../../circuit/coil.spice

.subckt mini_block d g vss
xm1 d g s vss sg13_hv_nmos w=10u l=0.45u ng=4
xm2 d g vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xr1 s vss vss rsil w=20u l=4u
.ends mini_block

.subckt mini_load d env out vss
xfeed d env coil l=1n
xarm d out coil l=2n
.ends mini_load

.subckt mini_top in out env vss
xblock drain in vss mini_block
xload drain env out vss mini_load
.ends mini_top
