swale func: power-up from zero rails to a locked output
.include ../circuit/swale_pa.spice

* 0 dBm available in total, 0.5 mW from each 50 ohm leg
.param fin=8.4e9 vleg=0.4472

* Driver rail from zero in 5 ns
vdd vdd 0 pwl(0 0 5n {vdd})

* Input legs, on from 250 ns, once the bias has settled
vsrcp srcp 0 dc 0 sin(0 {vleg} {fin} 250n 0 0)
rsrcp srcp inp 50
vsrcn srcn 0 dc 0 sin(0 {vleg} {fin} 250n 0 180)
rsrcn srcn inn 50

* Envelope to 0.9 V, a step to 0.45 V and back
* The last plateau is long so that the output phase, which follows the cross-coupled gate
* bias after each step, has settled to the fit's bound before the last 20 cycles.
venv envsrc 0 pwl(0 0 251n 0 251.1n 0.9 255n 0.9 255.05n 0.45 257n 0.45 257.05n 0.9 285n 0.9)
renv envsrc env 1

* Load
rout out 0 50

xpa inp inn out env vdd 0 swale_pa

.control
set wr_singlescale
set wr_vecnames
save v(out) v(envsrc) v(vdd)
tran 10p 285n 0 50p uic
wrdata func.dat v(out) v(envsrc) v(vdd)
rusage time
.endc
.end
