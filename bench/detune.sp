swale detune: lock range and locking angle at a 0.9 V and a 0.4 V envelope
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param vleg=0.4472 hold=12n edge=50p

* Three stages locked at 8.3, 8.4 and 8.5 GHz
vsrcp3 srcp3 0 dc 0 sin(0 {vleg} 8.3e9 0 0 0)
rsrcp3 srcp3 inp3 50
vsrcn3 srcn3 0 dc 0 sin(0 {vleg} 8.3e9 0 0 180)
rsrcn3 srcn3 inn3 50
xpa3 inp3 inn3 out3 env3 vdd 0 swale_pa
renv3 envsrc env3 1
rout3 out3 0 50

vsrcp4 srcp4 0 dc 0 sin(0 {vleg} 8.4e9 0 0 0)
rsrcp4 srcp4 inp4 50
vsrcn4 srcn4 0 dc 0 sin(0 {vleg} 8.4e9 0 0 180)
rsrcn4 srcn4 inn4 50
xpa4 inp4 inn4 out4 env4 vdd 0 swale_pa
renv4 envsrc env4 1
rout4 out4 0 50

vsrcp5 srcp5 0 dc 0 sin(0 {vleg} 8.5e9 0 0 0)
rsrcp5 srcp5 inp5 50
vsrcn5 srcn5 0 dc 0 sin(0 {vleg} 8.5e9 0 0 180)
rsrcn5 srcn5 inn5 50
xpa5 inp5 inn5 out5 env5 vdd 0 swale_pa
renv5 envsrc env5 1
rout5 out5 0 50

* Envelope 0.9 V, then 0.4 V, to each stage through its own 1 ohm
venv envsrc 0 pwl(0 0.9 {hold} 0.9 {hold+edge} 0.4 {2*hold} 0.4)
vdd vdd 0 dc {vdd}

.tran 1p {2*hold} 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(envsrc) v(xpa3.dp) v(xpa3.dn) v(xpa3.gp) v(xpa3.gn) v(xpa4.dp) v(xpa4.dn) v(xpa4.gp) v(xpa4.gn) v(xpa5.dp) v(xpa5.dn) v(xpa5.gp) v(xpa5.gn)
run
wrdata detune.dat v(envsrc) v(xpa3.dp) v(xpa3.dn) v(xpa3.gp) v(xpa3.gn) v(xpa4.dp) v(xpa4.dn) v(xpa4.gp) v(xpa4.gn) v(xpa5.dp) v(xpa5.dn) v(xpa5.gp) v(xpa5.gn)
rusage time
.endc
.end
