* swale switch quad
.subckt swale_quad dp dn gp gn vbx env vss

* Injection pair, 300 um a side
* The kit's hv model puts a fixed gate resistance in every instance, so each
* device is built from 10 um cells to keep the gate loss low at 8.4 GHz.
xinjp00 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4 $ carries the low-envelope output, which sets the AM/PM spread
xinjp01 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp02 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp03 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp04 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp05 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp06 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp07 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp08 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp09 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp10 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp11 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp12 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp13 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp14 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp15 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp16 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp17 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp18 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp19 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp20 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp21 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp22 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp23 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp24 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp25 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp26 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp27 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp28 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjp29 dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn00 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4 $ mirror of xinjp00
xinjn01 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn02 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn03 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn04 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn05 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn06 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn07 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn08 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn09 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn10 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn11 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn12 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn13 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn14 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn15 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn16 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn17 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn18 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn19 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn20 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn21 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn22 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn23 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn24 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn25 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn26 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn27 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn28 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4
xinjn29 dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4

* Cross-coupled pair, 250 um a side
xcrsp00 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4 $ self-oscillates with the gate bias held below the 1.08 V rail
xcrsp01 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp02 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp03 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp04 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp05 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp06 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp07 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp08 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp09 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp10 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp11 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp12 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp13 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp14 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp15 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp16 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp17 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp18 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp19 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp20 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp21 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp22 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp23 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsp24 dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn00 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4 $ mirror of xcrsp00
xcrsn01 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn02 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn03 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn04 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn05 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn06 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn07 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn08 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn09 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn10 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn11 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn12 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn13 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn14 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn15 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn16 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn17 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn18 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn19 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn20 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn21 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn22 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn23 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4
xcrsn24 dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4

* Source degeneration, 2 ohm, not bypassed
xrdegp xsp vss vss rsil w=20u l=4.4u $ 2 ohm, 1.5 ohm of body and two 0.22 ohm heads
xrdegn xsn vss vss rsil w=20u l=4.4u $ mirror of xrdegp

* Gate coupling from the opposite drain
xccoupp xgp dn cap_cmim w=38.2u l=38.2u $ 2.2 pF, four times the gate, so the gate sees 0.8 of the drain swing
xccoupn xgn dp cap_cmim w=38.2u l=38.2u $ mirror of xccoupp

* Gate bias from vbx
xrbiasp xgp vbx vss rppd w=1u l=3.6u $ 1 kohm, so the gate bias settles about 3 ns after an envelope step
xrbiasn xgn vbx vss rppd w=1u l=3.6u $ mirror of xrbiasp

* Gate bias decoupling
* Each envelope step sends the coupling capacitors' charge into vbx. This capacitor holds vbx
* still, so the gates settle with their own time constant and not with the bias block's.
xcvbx vbx vss cap_cmim w=81.6u l=81.6u $ 10 pF, twice the coupling capacitance that feeds it

* Envelope decoupling
xcenv env vss cap_cmim w=57.7u l=57.7u $ 5 pF, a few ohm at 8.4 GHz beside the switches

* Wire loads and MIM bottom plates
xcwdp dp vss cparasitic c=27f
xcwdn dn vss cparasitic c=27f
xcwgp gp vss cparasitic c=4f
xcwgn gn vss cparasitic c=4f
xcwxp xgp vss cparasitic c=3f
xcwxn xgn vss cparasitic c=3f
xcwsp xsp vss cparasitic c=3f
xcwsn xsn vss cparasitic c=3f
xcwenv env vss cparasitic c=30f
.ends swale_quad
