* swale injection driver
.include coil.spice
.subckt swale_driver inp inn gp gn vbn vbq env vdd vss

* Input match, leg p
xcinp inp ngatep cap_cmim w=12.5u l=12.5u $ 235 fF series arm, a match that holds for the idle and the driven input
xlinp ngatep nmid coil l=0.7n $ resonates the lv gates, and its loss is most of the 50 ohm
xcnp ngatep drainn cap_cmim w=5.3u l=5.3u $ 42 fF, neutralises part of the lv gate-drain feedback

* Push-pull stage, leg p
xmnp drainp ngatep vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=29 $ copies of the bias unit, class AB at its density
xccp ngatep pgatep cap_cmim w=21.6u l=21.6u $ 700 fF, passes about 0.7 of the gate swing to the pmos
xmpp drainp pgatep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=41 $ 2.8 times the nmos width, so the drain sits near mid-rail

* Pmos gate bias from the drain level, leg p
xrfp drainp pfiltp vss rppd w=1u l=19.1u $ 5 kohm, 0.5 ns with xcfp
xcfp pfiltp vss cap_cmim w=8.2u l=8.2u $ 100 fF, takes the carrier off the bias
xrpbp pgatep pfiltp vss rppd w=1u l=5.5u $ 1.5 kohm, 1.4 ns with xccp and the pmos gate

* Tapped-capacitor step-up onto the injection gate, leg p
xcsp drainp gp cap_cmim w=12.75u l=12.75u $ 244 fF, steps the drain swing up about 1.65 times at tt against the drain capacitance
xlgp gp gatemid coil l=0.47n $ the only odd-mode coil on the gate, tuned for the most swing at ss_hot

* Input match, leg n
xcinn inn ngaten cap_cmim w=12.5u l=12.5u $ mirror of xcinp
xlinn ngaten nmid coil l=0.7n $ mirror of xlinp
xcnn ngaten drainp cap_cmim w=5.3u l=5.3u $ mirror of xcnp

* Push-pull stage, leg n
xmnn drainn ngaten vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=29 $ mirror of xmnp
xccn ngaten pgaten cap_cmim w=21.6u l=21.6u $ mirror of xccp
xmpn drainn pgaten vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=41 $ mirror of xmpp

* Pmos gate bias from the drain level, leg n
xrfn drainn pfiltn vss rppd w=1u l=19.1u $ mirror of xrfp
xcfn pfiltn vss cap_cmim w=8.2u l=8.2u $ mirror of xcfp
xrpbn pgaten pfiltn vss rppd w=1u l=5.5u $ mirror of xrpbp

* Tapped-capacitor step-up onto the injection gate, leg n
xcsn drainn gn cap_cmim w=12.75u l=12.75u $ mirror of xcsp
xlgn gn gatemid coil l=0.47n $ mirror of xlgp

* Input centre tap
xrnb nmid vbn vss rppd w=1u l=1.3u $ 400 ohm, 1.0 ns with the 2.6 pF it charges
xcnb nmid vss cap_cmim w=18u l=18u $ 490 fF

* Gate centre tap
* The gates sit near vbq, about 0.25 V over the hv threshold, so that the driver's swing keeps
* their low point above 0 V.
* The centre tap also follows about a sixth of the envelope. The injection gates load this tuned node
* through their gate-drain capacitance, which grows as the envelope falls, and the gate phase
* would lag with it. The lower bias at a low envelope takes that capacitance back out.
* The trap shorts the common-mode second harmonic of the hv gates, which otherwise deepens
* the gate low point. It carries no odd-mode signal, so it adds no resonance to the gate drive.
xrgtb vbq gatemid vss rppd w=1u l=3.6u $ 1 kohm, about 2 ns with the gates, and with xrenv the divider that sets the envelope's share
xrenv env gatemid vss rppd w=1u l=17.90u $ 4.7 kohm, sets the share of the envelope on the gates
xcgtm gatemid vss cap_cmim w=16u l=16u $ 384 fF, 16.8 GHz series trap with the gate coils in parallel

* Wire loads and MIM bottom plates
xcwinp inp vss cparasitic c=10f
xcwinn inn vss cparasitic c=10f
xcwngp ngatep vss cparasitic c=5f
xcwngn ngaten vss cparasitic c=5f
xcwpgp pgatep vss cparasitic c=15f
xcwpgn pgaten vss cparasitic c=15f
xcwpfp pfiltp vss cparasitic c=2f
xcwpfn pfiltn vss cparasitic c=2f
xcwdrp drainp vss cparasitic c=15f
xcwdrn drainn vss cparasitic c=15f
xcwgp gp vss cparasitic c=5f
xcwgn gn vss cparasitic c=5f
xcwnm nmid vss cparasitic c=3f
xcwgtm gatemid vss cparasitic c=3f
.ends swale_driver
