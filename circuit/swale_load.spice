* swale class-E load and balun
.include coil.spice
.subckt swale_load dp dn env out vss

* DC feed, centre-tapped to env
* The feed puts the stage's free-running frequency about 400 MHz below the input, where the
* locking angle stays flat over the envelope because the detuning and the lock range grow together.
xfeedp dp env coil l=0.37n $ tunes out the extracted quad, set on the whole stage for AM/PM and output power
xfeedn dn env coil l=0.37n $ mirror of xfeedp

* Series arms
xarmp dp ba coil l=0.5n $ keeps the balun capacitor off the drain at the harmonics; its loss adds to the feed's
xarmn dn bb coil l=0.5n $ mirror of xarmp

* Lattice balun
* Arms of 65 ohm put 42 ohm on each of ba and bb for 50 ohm at out.
xbalp ba bla coil l=1.41n $ 65 ohm with the 2 pF block in series
xcblkp bla out cap_cmim w=36.5u l=36.5u $ 2 pF DC block
xcbalp ba vss cap_cmim w=13.94u l=13.94u $ 292 fF, 65 ohm
xcbaln bb out cap_cmim w=13.94u l=13.94u $ 292 fF, 65 ohm
xbaln bb blb coil l=1.41n $ 65 ohm with the 2 pF block in series
xcblkn blb vss cap_cmim w=36.5u l=36.5u $ 2 pF DC block

* Wire loads and MIM bottom plates
xcwba ba vss cparasitic c=8f
xcwbb bb vss cparasitic c=8f
xcwla bla vss cparasitic c=15f
xcwlb blb vss cparasitic c=15f
xcwout out vss cparasitic c=10f
.ends swale_load
