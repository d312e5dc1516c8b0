swale ampm: output phase against envelope
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param fin=8.4e9 vleg=0.4472 hold=12n edge=50p

* Input legs
vsrcp srcp 0 dc 0 sin(0 {vleg} {fin} 0 0 0)
rsrcp srcp inp 50
vsrcn srcn 0 dc 0 sin(0 {vleg} {fin} 0 0 180)
rsrcn srcn inn 50

* Envelope from 0.9 V down to 0.4 V in 0.1 V steps, then to 0 V
* The step to 0 V kicks the cross-coupled gates by 0.33 V, so that plateau is held twice as long.
venv envsrc 0 pwl(0 0.9 {hold} 0.9
+ {hold+edge} 0.8 {2*hold} 0.8 {2*hold+edge} 0.7 {3*hold} 0.7 {3*hold+edge} 0.6 {4*hold} 0.6
+ {4*hold+edge} 0.5 {5*hold} 0.5 {5*hold+edge} 0.4 {6*hold} 0.4 {6*hold+edge} 0 {8*hold} 0)
renv envsrc env 1
vdd vdd 0 dc {vdd}

* Load
rout out 0 50

xpa inp inn out env vdd 0 swale_pa

.tran 1p {8*hold} 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(out) v(srcp) v(srcn) v(envsrc) v(xpa.vbx) v(xpa.vbq) v(xpa.vbn) v(xpa.gp) v(xpa.gn) v(xpa.xquad.xgp) v(xpa.xquad.xgn)
run
wrdata ampm.dat v(out) v(srcp) v(srcn) v(envsrc) v(xpa.vbx) v(xpa.vbq) v(xpa.vbn) v(xpa.gp) v(xpa.gn) v(xpa.xquad.xgp) v(xpa.xquad.xgn)
rusage time
.endc
.end
