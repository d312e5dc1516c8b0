Wiring resistance, attempt 1
============================

The first drawn quad: 2.5 um drain risers joined between the arrays through the coupling
capacitor's bottom plate, 3 um ``vss`` straps on Metal1 to Metal3, and each rsil head reached
through a single TopMetal1 riser. A resistance extraction of the fingers (``parasitics = "rc"``)
gave about 1.2 ohm from each rsil head to its units, 1.4 ohm of ``vss`` between the rsil low
heads, 1.2 to 1.3 ohm from each drain to its port and 2.3 ohm between the arrays. The ``pout``
bench at tt, with the 0.37 nH feed and 65 ohm balun arms of that time, gave 9.72 dBm and
21.1 % capacitance only and 8.76 dBm and 16.7 % with resistance, a cost of 0.96 dB and 4.4
points of PAE against the 0.2 dB and 1 point allowed.
