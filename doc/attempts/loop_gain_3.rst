Loop gain, attempt 3
====================

The final stage: a 350 um cross-coupled pair and a 300 um injection pair switched by the
class-AB driver, ``vbx`` from four units at 250 uA a unit, 0.62 ohm of rsil, a 0.37 nH feed,
0.5 nH arms and 65 ohm balun arms, with the extracted quad. Measured with ``loopgain`` at the
four corners: 1.35 at tt, 1.01 at ss_hot, 1.52 at ss_cold and 1.68 at ff_cold, with 2.12 dB of
network loss and 8.77 dBm at tt. A replica at twice the current density gave 1.49 at tt and
0.83 at ss_hot with the 2 ohm rsil, and no setting held the slow, hot corner above 1.1.

Those figures came from the merged extraction, which counted the devices' overlap and fringe
capacitance twice. On the folded extraction, with the wider wiring and the retuned load
(60 ohm balun arms, 0.45 nH arms and feed, commit 6174ef9), the same pair gives 1.98 at tt,
1.33 at ss_hot, 2.52 at ss_cold and 2.61 at ff_cold, with 1.88 dB of network loss.
