swale lock: output phase drift with the input at fin
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
* Run 16 ns, because at a lock edge the stage is still pulling in at 8 ns.
.param fin=8.4e9 vleg=0.4472 tstop=16n

* Input legs
vsrcp srcp 0 dc 0 sin(0 {vleg} {fin} 0 0 0)
rsrcp srcp inp 50
vsrcn srcn 0 dc 0 sin(0 {vleg} {fin} 0 0 180)
rsrcn srcn inn 50

* Envelope and driver rail
venv envsrc 0 dc 0.9
renv envsrc env 1
vdd vdd 0 dc {vdd}

* Load
rout out 0 50

xpa inp inn out env vdd 0 swale_pa

.tran 1p {tstop} 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(out) v(srcp) v(srcn)
save v(xpa.dp) v(xpa.dn) v(xpa.gp) v(xpa.gn) v(xpa.xquad.xgp) v(xpa.xquad.xgn) v(xpa.xquad.xsp) v(xpa.xquad.xsn)
run
wrdata lock.dat v(out) v(srcp) v(srcn) v(xpa.dp) v(xpa.dn) v(xpa.gp) v(xpa.gn) v(xpa.xquad.xgp) v(xpa.xquad.xgn) v(xpa.xquad.xsp) v(xpa.xquad.xsn)
rusage time
.endc
.end
