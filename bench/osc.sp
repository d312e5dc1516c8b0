swale osc: self-oscillation with no input
.include ../circuit/swale_pa.spice

* Input legs terminated, no drive
rsrcp inp 0 50
rsrcn inn 0 50

* Envelope and driver rail
venv envsrc 0 dc 0.9
renv envsrc env 1
vdd vdd 0 dc {vdd}

* Load, returned through a small kick
* The deck is symmetric, so it starts from a 100 ps pulse behind the load, 20 mV unless the run sets kick.
.param kick=20m
rout out kick 50
vkick kick 0 dc 0 pulse(0 {kick} 50p 20p 20p 100p 1)

xpa inp inn out env vdd 0 swale_pa

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 1p 30n 0 1p
wrdata osc.dat v(out)
rusage time
.endc
.end
