swale pout: output power, efficiency and stress at 8.4 GHz
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param fin=8.4e9 vleg=0.4472 tstop=10n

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
save v(out) v(envsrc) i(venv) v(vdd) i(vdd)
save v(xpa.dp) v(xpa.dn) v(xpa.gp) v(xpa.gn) v(xpa.xquad.xgp) v(xpa.xquad.xgn) v(xpa.xquad.xsp) v(xpa.xquad.xsn)
save l.xpa.xload.xfeedp.lcoil#branch @r.xpa.xload.xfeedp.rshunt[i] l.xpa.xload.xarmp.lcoil#branch @r.xpa.xload.xarmp.rshunt[i]
save l.xpa.xload.xfeedn.lcoil#branch @r.xpa.xload.xfeedn.rshunt[i] l.xpa.xload.xarmn.lcoil#branch @r.xpa.xload.xarmn.rshunt[i]
run
wrdata pout.dat v(out) v(envsrc) i(venv) v(vdd) i(vdd) v(xpa.dp) v(xpa.dn) v(xpa.gp) v(xpa.gn) v(xpa.xquad.xgp) v(xpa.xquad.xgn) v(xpa.xquad.xsp) v(xpa.xquad.xsn) l.xpa.xload.xfeedp.lcoil#branch @r.xpa.xload.xfeedp.rshunt[i] l.xpa.xload.xarmp.lcoil#branch @r.xpa.xload.xarmp.rshunt[i] l.xpa.xload.xfeedn.lcoil#branch @r.xpa.xload.xfeedn.rshunt[i] l.xpa.xload.xarmn.lcoil#branch @r.xpa.xload.xarmn.rshunt[i]
rusage time
.endc
.end
