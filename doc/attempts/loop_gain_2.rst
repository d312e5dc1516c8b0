Loop gain, attempt 2
====================

A 550 um cross-coupled pair and a 400 um injection pair with 240 fF of neutralisation, 1.8 pF
coupling, 800 ohm gate-bias resistors, a 0.229 nH feed, 0.2 nH arms and 80 ohm balun arms
(64 ohm a side). Measured on the schematic with ``loopgain`` and ``pout``: loop gain 1.26 at tt
and 0.83 at ss_hot, 2.63 dB of network loss, 8.22 dBm and 15.1 % PAE at tt. With 70 and 90 ohm
balun arms the same stage gave 1.07 with 2.31 dB and 8.35 dBm, and 1.45 with 2.98 dB and
7.85 dBm, so each step of loop gain was paid for in network loss and output power.
