Loop gain, attempt 1
====================

A 400 um cross-coupled pair and a 300 um injection pair with 180 fF of neutralisation, 2.2 pF
gate coupling, 500 ohm gate-bias resistors, a 0.255 nH feed and a balun for 125 ohm a side,
driven at 0.63 V by the first class-A driver and biased at 250 uA a unit. Measured on the
schematic at tt with ``loopgain`` and ``pout``: loop gain 1.66 at 8.4 GHz, 3.54 dB of network
loss, 6.32 dBm and 11.0 % PAE. The pair's fT of about 3.6 GHz with all tank capacitance
counted bounds the loop gain at this network loss, and the stage missed the output power row.
