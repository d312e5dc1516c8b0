* swale injection driver
.include coil.spice
.subckt swale_driver inp inn gp gn vbn vbq vdd vss

* Input termination and divider, leg p
xrtp inp vss vss rppd w=5u l=2.25u $ 130 ohm, with the coil and divider losses gives 50 ohm at inp
xlinp inp vss coil l=0.64n $ tunes out the divider branch at 8.4 GHz
xcsp inp ngatep cap_cmim w=23u l=23u $ 790 fF, puts 0.4 of the input on the gates, less at the fast corner
xrnbp ngatep vbn vss rppd w=1u l=1.3u $ 400 ohm, 1.2 ns with the 3 pF it charges

* Push-pull stage, leg p
xmnp drainp ngatep vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=50 $ 50 copies of the bias unit, 2.7 mA at tt under drive
xcpgp ngatep pgatep cap_cmim w=37u l=37u $ 2 pF, passes 0.6 of the nmos gate swing to the pmos
xrpgp pgatep drainp vss rppd w=1u l=3.2u $ 900 ohm, holds the pmos gate at the drain level, 1.8 ns with xcpgp
xmpp drainp pgatep vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=50 $ wide, because its gm varies less over the corners than the nmos

* Tapped-capacitor step-up onto the injection gate, leg p
xcstp gp drainp cap_cmim w=18.3u l=18.3u $ 500 fF, steps the drain swing up 1.5 times against the drain capacitance
xlgtp gp gatemid coil l=0.63n $ the only coil on the gate, set a little above the peak because the swing is flattest over the corners there

* Input termination and divider, leg n
xrtn inn vss vss rppd w=5u l=2.25u $ mirror of xrtp
xlinn inn vss coil l=0.64n $ mirror of xlinp
xcsn inn ngaten cap_cmim w=23u l=23u $ mirror of xcsp
xrnbn ngaten vbn vss rppd w=1u l=1.3u $ mirror of xrnbp

* Push-pull stage, leg n
xmnn drainn ngaten vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=50 $ mirror of xmnp
xcpgn ngaten pgaten cap_cmim w=37u l=37u $ mirror of xcpgp
xrpgn pgaten drainn vss rppd w=1u l=3.2u $ mirror of xrpgp
xmpn drainn pgaten vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=50 $ mirror of xmpp

* Tapped-capacitor step-up onto the injection gate, leg n
xcstn gn drainn cap_cmim w=18.3u l=18.3u $ mirror of xcstp
xlgtn gn gatemid coil l=0.63n $ mirror of xlgtp

* Gate centre tap
* The trap shorts the common-mode second harmonic of the hv gates, which otherwise deepens
* the gate low point. It carries no odd-mode signal, so it adds no resonance to the gate drive.
xrgtb vbq gatemid vss rppd w=2u l=2u $ 290 ohm, small because vbq itself is a 2 kohm source
xcgtm gatemid vss cap_cmim w=14.1u l=14.1u $ 300 fF, 16.8 GHz series trap with the gate coils in parallel

* Wire loads and MIM bottom plates
xcwinp inp vss cparasitic c=10f
xcwinn inn vss cparasitic c=10f
xcwngp ngatep vss cparasitic c=5f
xcwngn ngaten vss cparasitic c=5f
xcwpgp pgatep vss cparasitic c=25f
xcwpgn pgaten vss cparasitic c=25f
xcwdrp drainp vss cparasitic c=15f
xcwdrn drainn vss cparasitic c=15f
xcwgp gp vss cparasitic c=5f
xcwgn gn vss cparasitic c=5f
xcwgtm gatemid vss cparasitic c=3f
.ends swale_driver
