swale driver: driver power, injection-gate swing and lv stress at the pout condition
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param fin=8.4e9 vleg=0.4472 tstop=10n

* Input legs
vsrcp srcp 0 dc 0 sin(0 {vleg} {fin} 0 0 0)
rsrcp srcp inp 50
vsrcn srcn 0 dc 0 sin(0 {vleg} {fin} 0 0 180)
rsrcn srcn inn 50

* Rails, the driver on its own source
vdd vdd 0 dc {vdd}
vdrv vdrv 0 dc {vdd}
venv envsrc 0 dc 0.9
renv envsrc env 1

* Stage, block by block
xbias vdd vbn vbq vbx 0 swale_bias
xdriver inp inn gp gn vbn vbq env vdrv 0 swale_driver
xquad dp dn gp gn vbx env 0 swale_quad
xload dp dn env out 0 swale_load
rout out 0 50

.tran 1p {tstop} 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vdrv) i(vdrv) v(gp) v(gn) v(inp) v(inn)
save v(xdriver.ngatep) v(xdriver.ngaten) v(xdriver.pgatep) v(xdriver.pgaten) v(xdriver.drainp) v(xdriver.drainn)
run
wrdata driver.dat v(out) v(vdrv) i(vdrv) v(gp) v(gn) v(inp) v(inn) v(xdriver.ngatep) v(xdriver.ngaten) v(xdriver.pgatep) v(xdriver.pgaten) v(xdriver.drainp) v(xdriver.drainn)
rusage time
.endc
.end
