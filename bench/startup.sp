swale startup: bias and driver from a rail ramped up from zero
.include ../circuit/swale_bias.spice
.include ../circuit/swale_driver.spice

.param tramp=1e-8 tsettle=2u

* Driver rail, ramped from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* Bias rail through its own meter
vbias vdd vddbias dc 0

xbias vddbias vbn vbq vbx 0 swale_bias
xdriver inp inn gp gn vbn vbq env vdd 0 swale_driver

* Envelope held at 0 V, where it pulls the gate bias hardest
venv envsrc 0 dc 0
renv envsrc env 1

* Input legs terminated, no drive
rsrcp inp 0 50
rsrcn inn 0 50

* Injection gates of the quad
cgp gp 0 0.5p
cgn gn 0 0.5p

* Reference mirror, a copy of the driver unit
vref vdd dref dc 0
xref dref vbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* Every node starts at zero
.tran 10n {tramp+tsettle} uic

* Last 100 ns of the run
.meas tran iref_ua avg par('i(vref)*1e6') from={tramp+tsettle-100n} to={tramp+tsettle}
.meas tran vbn_v avg v(vbn) from={tramp+tsettle-100n} to={tramp+tsettle}
.meas tran vbq_v avg v(vbq) from={tramp+tsettle-100n} to={tramp+tsettle}
.meas tran vbx_v avg v(vbx) from={tramp+tsettle-100n} to={tramp+tsettle}
.meas tran pbias_mw avg par('i(vbias)*v(vdd)*1e3') from={tramp+tsettle-100n} to={tramp+tsettle}
.end
