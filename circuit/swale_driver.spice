* swale injection driver
.include coil.spice
.subckt swale_driver inp inn gp gn vbn vbq vdd vss

* Input match, leg p
xcinp inp ngatep cap_cmim w=12.41u l=12.41u $ 231 fF series arm, brings the 190 ohm gate node to 50 ohm
xlinp ngatep inmid coil l=0.353n $ shunt arm, tunes out the 0.85 pF of both gates and feeds vbn to the nmos

* Push-pull stage, leg p
xmnp drainp ngatep vss vss sg13_lv_nmos w=180u l=0.13u ng=90 $ 90 copies of the 2 um unit, 4.5 mA idle
xcpgp ngatep pgatep cap_cmim w=44.72u l=44.72u $ 3 pF, passes 0.8 of the drive to the pmos gate
xrpgp pgatep drainmid vss rppd w=0.5u l=3.58u $ 2 kohm, holds the pmos at the drain level so it carries the nmos current
xmpp drainp pgatep vdd vdd sg13_lv_pmos w=360u l=0.13u ng=180 $ twice the nmos, so the drain swings about equally to both rails
xldrp drainp drainmid coil l=0.5n $ tunes out the drain capacitance at 8.4 GHz

* Step-up to the injection gate, leg p
xcstp gp drainp cap_cmim w=17.61u l=17.61u $ 465 fF series arm and DC block
xlgtp gp gatemid coil l=0.395n $ shunt arm, steps the 0.5 V drain swing up 1.75 times onto the 0.6 pF gate

* Input match, leg n
xcinn inn ngaten cap_cmim w=12.41u l=12.41u $ mirror of xcinp
xlinn ngaten inmid coil l=0.353n $ mirror of xlinp

* Push-pull stage, leg n
xmnn drainn ngaten vss vss sg13_lv_nmos w=180u l=0.13u ng=90 $ mirror of xmnp
xcpgn ngaten pgaten cap_cmim w=44.72u l=44.72u $ mirror of xcpgp
xrpgn pgaten drainmid vss rppd w=0.5u l=3.58u $ mirror of xrpgp
xmpn drainn pgaten vdd vdd sg13_lv_pmos w=360u l=0.13u ng=180 $ mirror of xmpp
xldrn drainn drainmid coil l=0.5n $ mirror of xldrp

* Step-up to the injection gate, leg n
xcstn gn drainn cap_cmim w=17.61u l=17.61u $ mirror of xcstp
xlgtn gn gatemid coil l=0.395n $ mirror of xlgtp

* Bias and centre taps
* The gate centre tap is sized as a series trap at 16.8 GHz with the two gate coils. It shorts
* the second harmonic of the nonlinear hv gates, which otherwise deepens the low point of the gate.
xrinb vbn inmid vss rppd w=0.5u l=3.58u $ 2 kohm, keeps the input out of vbn
xcinm inmid vss cap_cmim w=18.26u l=18.26u $ 0.5 pF, grounds the common mode of the input coils
xrgtb vbq gatemid vss rppd w=0.5u l=3.58u $ 2 kohm, keeps the gate swing out of vbq
xcgtm gatemid vss cap_cmim w=17.42u l=17.42u $ 455 fF, 16.8 GHz trap with the gate coils in parallel
xcdrm drainmid vss cap_cmim w=25.82u l=25.82u $ 1 pF, grounds the common mode of the drain coils

* Wire loads and MIM bottom plates
xcwngp ngatep vss cparasitic c=5f
xcwngn ngaten vss cparasitic c=5f
xcwpgp pgatep vss cparasitic c=33f
xcwpgn pgaten vss cparasitic c=33f
xcwdrp drainp vss cparasitic c=10f
xcwdrn drainn vss cparasitic c=10f
xcwgp gp vss cparasitic c=5f
xcwgn gn vss cparasitic c=5f
xcwinm inmid vss cparasitic c=3f
xcwgtm gatemid vss cparasitic c=3f
xcwdrm drainmid vss cparasitic c=5f
.ends swale_driver
