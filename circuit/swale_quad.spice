* swale switch quad
.subckt swale_quad dp dn gp gn vbx env vss

* Injection pair, 300 um a side
* The kit's hv model puts a fixed gate resistance in every instance, so each
* device is built from 10 um cells to keep the gate loss low at 8.4 GHz.
xinjp dp gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=30 $ switched by the driver; its width sets the lock range
xinjn dn gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=30 $ mirror of xinjp

* Cross-coupled pair, 350 um a side
xcrsp dp xgp xsp vss sg13_hv_nmos w=10u l=0.45u ng=4 m=35 $ sized for self-oscillation; more width adds coil loss about as fast as gm
xcrsn dn xgn xsn vss sg13_hv_nmos w=10u l=0.45u ng=4 m=35 $ mirror of xcrsp

* Source degeneration, 0.62 ohm, not bypassed
xrdegp xsp vss vss rsil w=20u l=0.5u $ 0.62 ohm, mostly the two heads, the least that the drawn resistor holds
xrdegn xsn vss vss rsil w=20u l=0.5u $ mirror of xrdegp

* Gate coupling from the opposite drain
xccoupp xgp dn cap_cmim w=38.2u l=38.2u $ 2.2 pF, about four times the gate, so the gate sees 0.8 of the drain swing
xccoupn xgn dp cap_cmim w=38.2u l=38.2u $ mirror of xccoupp

* Neutralisation, each injection gate to the opposite drain
xcneup gp dn cap_cmim w=10u l=10u $ 150 fF, sized at zero envelope, where the channel adds to the gate-drain capacitance
xcneun gn dp cap_cmim w=10u l=10u $ mirror of xcneup

* Gate bias from vbx and the envelope
* The gates' charge after an envelope step returns through these resistors and vbx, and the
* output phase follows the gates' mean, so the time constant is kept near 2 ns at the cost of
* about 0.5 mW of gate loss a side.
* About 9 % of the envelope reaches the gates, so the pair's current falls with the envelope and
* the locking angle holds still as the envelope falls.
xrbiasp xgp vbx vss rppd w=2u l=3.6u $ 500 ohm
xrbiasn xgn vbx vss rppd w=2u l=3.6u $ mirror of xrbiasp
xrenvp xgp env vss rppd w=0.5u l=9.46u $ 5 kohm against the 500 ohm sets the share of the envelope on the gates
xrenvn xgn env vss rppd w=0.5u l=9.46u $ mirror of xrenvp

* Gate bias decoupling
xcvbx vbx vss cap_cmim w=25.8u l=25.8u $ 1 pF

* Envelope decoupling
xcenv env vss cap_cmim w=57.7u l=57.7u $ 5 pF, a few ohm at 8.4 GHz beside the switches
.ends swale_quad
