* swale class-E load and balun
.include coil.spice
.subckt swale_load dp dn env out vss

* DC feed, centre-tapped to env
xfeedp dp env coil l=0.375n $ tunes out the extracted quad with the 60 ohm balun, free-running about 200 MHz below the input at tt
xfeedn dn env coil l=0.375n $ mirror of xfeedp

* Series arms
xarmp dp ba coil l=0.45n $ keeps the balun capacitor off the drain at the harmonics; shorter to cut its loss in the output path
xarmn dn bb coil l=0.45n $ mirror of xarmp

* Lattice balun
* Arms of 60 ohm put 36 ohm on each of ba and bb for 50 ohm at out.
xbalp ba bla coil l=1.32n $ 60 ohm with the 2 pF block in series; a lower drain load than 65 ohm for output at equal AM/PM, kept high for the loop gain
xcblkp bla out cap_cmim w=36.5u l=36.5u $ 2 pF DC block
xcbalp ba vss cap_cmim w=14.51u l=14.51u $ 316 fF, 60 ohm
xcbaln bb out cap_cmim w=14.51u l=14.51u $ 316 fF, 60 ohm
xbaln bb blb coil l=1.32n $ 60 ohm with the 2 pF block in series
xcblkn blb vss cap_cmim w=36.5u l=36.5u $ 2 pF DC block

* Wire loads and MIM bottom plates
xcwba ba vss cparasitic c=8f
xcwbb bb vss cparasitic c=8f
xcwla bla vss cparasitic c=15f
xcwlb blb vss cparasitic c=15f
xcwout out vss cparasitic c=10f
.ends swale_load
