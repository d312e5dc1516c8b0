* swale bias
.subckt swale_bias vdd vbn vbq vbx vss

* Beta multiplier, 4:1
* The loop devices are copies of the driver unit, so the gm held constant is the unit's.
xloop1 ng ng vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xloop2a pg ng ns vss sg13_lv_nmos w=2u l=0.13u ng=1
xloop2b pg ng ns vss sg13_lv_nmos w=2u l=0.13u ng=1
xloop2c pg ng ns vss sg13_lv_nmos w=2u l=0.13u ng=1
xloop2d pg ng ns vss sg13_lv_nmos w=2u l=0.13u ng=1
xrloop ns vss vss rppd w=1u l=9.64u $ 2.51 kohm, sets about 50 uA in the unit at tt
xtop1 ng pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 $ wide, so every copy keeps its current with 0.12 V across it at the 1.08 V rail
xtop2 pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16

* Mirror gate decoupled to vdd
* The gate rides on vdd ripple, so the currents do not. On a fast ramp it also holds the loop off,
* and the start-up below has to pull it down.
xcdecp pg vdd cap_cmim w=25.8u l=25.8u $ 1 pF

* Start-up
* The sense device is a narrow copy of the loop device, so the kick holds until the loop conducts.
* Once started, only the pull-up draws current, under 1 uA.
xsense su ng vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpull su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xkick pg su vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Driver unit, four copies at 50 uA each
xcopyn vbn pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 m=4 $ 200 uA, so vbn is four times stiffer
xunit vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4

* Injection-gate bias, 400 uA into each of two injection units
* It sits about 0.3 V over threshold, so the driver can swing the injection gates by 0.85 V
* at ff_cold without taking them below 0 V.
* The driver's gate centre tap draws up to 0.2 mA from vbq towards a low envelope, so the
* replica runs at twice the current of one unit to hold vbq within a few mV of its idle value.
xcopyq vbq pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 m=16 $ 800 uA
xrepq vbq vbq vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=2 $ the injection unit itself, so vbq tracks the hv threshold

* Cross-coupled gate bias, 250 uA a unit into four cross-coupled units
* The replica is the pair's own unit, so the pair's idle current tracks it over the corners.
* Its 1 mA buys a source resistance of about 200 ohm, because the gates' charge after an
* envelope step returns through vbx and the output phase follows it.
xcopyx vbx pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16 m=20 $ 1 mA
xrepx vbx vbx vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=4 $ four of the pair's own units

* Decoupling
xcdecn vbn vss cap_cmim w=18.3u l=18.3u $ 0.5 pF
xcdecq vbq vss cap_cmim w=18.3u l=18.3u $ 0.5 pF
xcdecx vbx vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

* Wire loads
xcwng ng vss cparasitic c=3f
xcwpg pg vss cparasitic c=5f
xcwns ns vss cparasitic c=2f
xcwsu su vss cparasitic c=2f
xcwvbn vbn vss cparasitic c=5f
xcwvbq vbq vss cparasitic c=5f
xcwvbx vbx vss cparasitic c=5f
.ends swale_bias
