swale model: locked stage with the envelope stepped from 0.9 V to 0 V
.include header.spice
.include cells.spice
.include stage.spice
.include condition.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param vleg=0.4472 lead=4n first={14n*scale} hold={14n*scale} edge=50p dphi=45 slew=50p

* Input legs, with a 45 degree phase step at the end of the lead
bsrcp srcp 0 v = {vleg}*sin(2*pi*{fin}*time + pi/180*{dphi}*min(max((time-{lead})/{slew}, 0), 1))
rsrcp srcp inp 50
bsrcn srcn 0 v = -{vleg}*sin(2*pi*{fin}*time + pi/180*{dphi}*min(max((time-{lead})/{slew}, 0), 1))
rsrcn srcn inn 50

* Envelope held at 0.9 V through the lead and the first plateau, then stepped down
* Every level is held 14 ns. After each step the cross-coupled gates return through vbx with about
* 3 ns, and the bias then creeps the other way for tens of ns, slowest at 0.1 V. By the last third
* of 14 ns the gates have settled, and the creep has not yet turned the phase back.
.param t1={lead+first} t2={t1+hold} t3={t2+hold} t4={t3+hold} t5={t4+hold} t6={t5+hold}
.param t7={t6+hold} t8={t7+hold} t9={t8+hold} t10={t9+hold}
venv envsrc 0 pwl(0 0.9 {t1} 0.9 {t1+edge} 0.8 {t2} 0.8 {t2+edge} 0.7 {t3} 0.7 {t3+edge} 0.6 {t4} 0.6
+ {t4+edge} 0.5 {t5} 0.5 {t5+edge} 0.4 {t6} 0.4 {t6+edge} 0.3 {t7} 0.3 {t7+edge} 0.2 {t8} 0.2
+ {t8+edge} 0.1 {t9} 0.1 {t9+edge} 0 {t10} 0)

* The run at the carrier may stop at the end of the 0.4 V plateau
.param tstop={levels > 6 ? t10 : t6}
renv envsrc env 1
vdd vdd 0 dc {vdd}

* Load
rout out 0 50

xpa inp inn out env vdd 0 swale_pa

.tran 1p {tstop} 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(out) v(srcp) v(srcn) v(envsrc) v(xpa.dp) v(xpa.dn) v(xpa.gp) v(xpa.gn) v(vdd) i(venv) i(vdd)
run
wrdata block.dat v(out) v(srcp) v(srcn) v(envsrc) v(xpa.dp) v(xpa.dn) v(xpa.gp) v(xpa.gn) v(vdd) i(venv) i(vdd)
rusage time
.endc
.end
