mini bench for the measurement tests
.include mini_top.spice
vin in 0 dc 1
venv env 0 dc 0.9
rout out 0 50
xdut in out env 0 mini_top
.end
