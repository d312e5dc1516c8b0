* swale switch quad
.subckt swale_quad dp dn gp gn vbx env vss

* Injection pair, 300 um a side
* The kit's hv model puts a fixed gate resistance in every instance, so each
* device is built from 10 um cells to keep the gate loss low at 8.4 GHz.
xinjp dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=30 $ carries the low-envelope output, which sets the AM/PM spread
xinjn dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=30 $ mirror of xinjp

* Cross-coupled pair, 250 um a side
xcrsp dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4 m=25 $ self-oscillates with the gate bias held below the 1.08 V rail
xcrsn dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4 m=25 $ mirror of xcrsp

* Source degeneration, 2 ohm, not bypassed
xrdegp xsp vss vss rsil w=20u l=4.4u $ 2 ohm, 1.5 ohm of body and two 0.22 ohm heads
xrdegn xsn vss vss rsil w=20u l=4.4u $ mirror of xrdegp

* Gate coupling from the opposite drain
xccoupp xgp dn cap_cmim w=38.2u l=38.2u $ 2.2 pF, four times the gate, so the gate sees 0.8 of the drain swing
xccoupn xgn dp cap_cmim w=38.2u l=38.2u $ mirror of xccoupp

* Neutralisation, each injection gate to the opposite drain
xcneup gp dn cap_cmim w=8.2u l=8.2u $ 100 fF, cancels the injection pair's gate-drain coupling at zero envelope
xcneun gn dp cap_cmim w=8.2u l=8.2u $ mirror of xcneup

* Gate bias from vbx
xrbiasp xgp vbx vss rppd w=1u l=3.6u $ 1 kohm, so the gate bias settles about 3 ns after an envelope step
xrbiasn xgn vbx vss rppd w=1u l=3.6u $ mirror of xrbiasp

* Gate bias decoupling
* Each envelope step sends the coupling capacitors' charge into vbx. This capacitor holds vbx
* still, so the gates settle with their own time constant and not with the bias block's.
xcvbx vbx vss cap_cmim w=81.6u l=81.6u $ 10 pF, twice the coupling capacitance that feeds it

* Envelope decoupling
xcenv env vss cap_cmim w=57.7u l=57.7u $ 5 pF, a few ohm at 8.4 GHz beside the switches

.ends swale_quad
