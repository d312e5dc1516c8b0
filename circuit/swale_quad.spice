* swale switch quad
.subckt swale_quad dp dn gp gn vbx env vss

* Injection pair, 300 um a side
* The kit's hv model puts a fixed gate resistance in every instance, so each
* device is built from 10 um cells to keep the gate loss low at 8.4 GHz.
xinjp dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=30 $ 200 um locked only 470 MHz wide and left 22 degrees of AM/PM
xinjn dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=30 $ mirror of xinjp

* Cross-coupled pair, 400 um a side
xcrsp dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4 m=40 $ more width adds coil loss about as fast as it adds gm
xcrsn dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4 m=40 $ mirror of xcrsp

* Source degeneration, 2 ohm, not bypassed
xrdegp xsp vss vss rsil w=20u l=4.4u $ 2 ohm, 1.5 ohm of body and two 0.22 ohm heads
xrdegn xsn vss vss rsil w=20u l=4.4u $ mirror of xrdegp

* Gate coupling from the opposite drain
xccoupp xgp dn cap_cmim w=38.3u l=38.3u $ 2.2 pF, three times the 0.7 pF gate, so the gate sees 0.76 of the drain swing
xccoupn xgn dp cap_cmim w=38.3u l=38.3u $ mirror of xccoupp

* Neutralisation, each injection gate to the opposite drain
xcneup gp dn cap_cmim w=10.95u l=10.95u $ 180 fF, swept at zero envelope; 220 fF no longer settles there
xcneun gn dp cap_cmim w=10.95u l=10.95u $ mirror of xcneup

* Gate bias from vbx
* The gates' mean shifts under RF and after each envelope step, and the output phase follows it,
* so the time constant is held near 1.5 ns at the cost of about 1 mS of tank loss a side.
xrbiasp xgp vbx vss rppd w=2u l=3.6u $ 500 ohm with the 2.9 pF of coupling capacitor and gate
xrbiasn xgn vbx vss rppd w=2u l=3.6u $ mirror of xrbiasp

* Gate bias decoupling
xcvbx vbx vss cap_cmim w=36.5u l=36.5u $ 2 pF, holds vbx against the gates' charge; the replica behind it is stiff

* Envelope decoupling
xcenv env vss cap_cmim w=57.7u l=57.7u $ 5 pF, a few ohm at 8.4 GHz beside the switches

.ends swale_quad
