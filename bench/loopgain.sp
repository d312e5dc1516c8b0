swale loopgain: odd-mode drain admittance at the idle point
.include ../circuit/swale_pa.spice

* Stage with its cross-coupled pair biased, and a copy with the pair off
* The copy gives the tank's own conductance, so the loop gain is the pair's share of it.
xon inp inn out env vdd 0 swale_pa
rsrcp inp 0 50
rsrcn inn 0 50
rout out 0 50

xbiasoff vdd vbnoff vbqoff vbxoff 0 swale_bias
xdriveroff inpoff innoff gpoff gnoff vbnoff vbqoff env vdd 0 swale_driver
xquadoff dpoff dnoff gpoff gnoff 0 env 0 swale_quad
xloadoff dpoff dnoff env outoff 0 swale_load
rsrcpoff inpoff 0 50
rsrcnoff innoff 0 50
routoff outoff 0 50

* Envelope and driver rail
venv envsrc 0 dc 0.9
renv envsrc env 1
vdd vdd 0 dc {vdd}

* Odd-mode test currents, 1 A into each drain
itestp 0 xon.dp dc 0 ac 1
itestn 0 xon.dn dc 0 ac 1 180
itestpoff 0 dpoff dc 0 ac 1
itestnoff 0 dnoff dc 0 ac 1 180

.control
set wr_singlescale
set wr_vecnames
op
print v(xon.vbx) v(xon.vbq) v(xon.vbn) v(vbxoff)
ac lin 1701 3g 20g
let yon = 2/(v(xon.dp)-v(xon.dn))
let yoff = 2/(v(dpoff)-v(dnoff))
let gon = real(yon)
let bon = imag(yon)
let goff = real(yoff)
wrdata loopgain.dat gon bon goff
rusage time
.endc
.end
