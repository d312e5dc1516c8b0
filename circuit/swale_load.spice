* swale class-E load and balun
.include coil.spice
.subckt swale_load dp dn env out vss

* DC feed, centre-tapped to env
xfeedp dp env coil l=0.255n $ tunes out the quad's 1.3 pF; the stage free-runs about 100 MHz below the idle crossing
xfeedn dn env coil l=0.255n $ mirror of xfeedp

* Series arms
xarmp dp ba coil l=0.3n $ short, because its loss adds to the feed's
xarmn dn bb coil l=0.3n $ mirror of xarmp

* Lattice balun
* Arms of 112 ohm put 125 ohm on each of ba and bb for 50 ohm at out. A lighter load
* would raise the loop gain and cut the output power.
xbalp ba bla coil l=2.3n $ 112 ohm with the 2 pF block in series
xcblkp bla out cap_cmim w=36.5u l=36.5u $ 2 pF DC block
xcbalp ba vss cap_cmim w=10.63u l=10.63u $ 170 fF, 112 ohm
xcbaln bb out cap_cmim w=10.63u l=10.63u $ 170 fF, 112 ohm
xbaln bb blb coil l=2.3n $ 112 ohm with the 2 pF block in series
xcblkn blb vss cap_cmim w=36.5u l=36.5u $ 2 pF DC block

* Wire loads and MIM bottom plates
xcwba ba vss cparasitic c=8f
xcwbb bb vss cparasitic c=8f
xcwla bla vss cparasitic c=15f
xcwlb blb vss cparasitic c=15f
xcwout out vss cparasitic c=10f
.ends swale_load
