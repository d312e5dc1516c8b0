swale ampm: output phase against envelope
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param fin=8.4e9 vleg=0.4472

* Input legs
vsrcp srcp 0 dc 0 sin(0 {vleg} {fin} 0 0 0)
rsrcp srcp inp 50
vsrcn srcn 0 dc 0 sin(0 {vleg} {fin} 0 0 180)
rsrcn srcn inn 50

* Envelope steps of 0.1 V from 0.9 V down to 0.4 V, 50 ps edges
* Each step is held for 12 ns, four time constants of the cross-coupled gate bias.
venv envsrc 0 pwl(0 0.9 4n 0.9 4.05n 0.8 16n 0.8 16.05n 0.7 28n 0.7 28.05n 0.6 40n 0.6 40.05n 0.5 52n 0.5 52.05n 0.4 64n 0.4)
renv envsrc env 1
vdd vdd 0 dc {vdd}

* Load
rout out 0 50

xpa inp inn out env vdd 0 swale_pa

.control
set wr_singlescale
set wr_vecnames
save v(out) v(srcp) v(srcn) v(envsrc)
tran 1p 64n 0 1p
wrdata ampm.dat v(out) v(srcp) v(srcn) v(envsrc)
rusage time
.endc
.end
