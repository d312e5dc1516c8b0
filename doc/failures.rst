Design failures
===============

Each entry gives what failed, its cause and its fix. Figures come from schematic runs
at the typical corner unless an entry says otherwise.

Wide hv instances starve the loop
---------------------------------

A cross-coupled pair drawn as one 90 um hv instance a side did not oscillate, and no
sizing of the pair, coupling capacitor and feed coil brought the small-signal loop gain
above 1 at 8.4 GHz. The kit's hv model adds a gate resistance (``rgo``) to every
instance that does not scale with the number of fingers. At 8.4 GHz the input of a
90 um instance has a Q of about 3 and a unilateral gain of 5.7, while a 10 um instance
has a unilateral gain of 75. Every RF hv device is therefore built from repeated 10 um,
four-finger instances, which brought the loop gain to 1.6 at the same width.

Balun capacitors on the drains
------------------------------

With the lattice balun tied straight to the drains, one of its 150 fF capacitors sits
on each drain at the harmonics, so the drain sees nearly three times the class-E shunt
capacitance and the switch turned on at about 1 V with ideal switches. A series coil
(``xarmp``, ``xarmn``) between each drain and the balun keeps the balun capacitors off
the drains above the fundamental.

Load sized for an ideal switch
------------------------------

A load network chosen for the best ideal-switch efficiency (about 60 ohm a side) left
the tank too lossy for the cross-coupled pair, which never started. The network was
instead tuned on the transistor quad, at about 128 ohm a side behind a 1 nH arm, for
output power, self-oscillation and free-running frequency together.

Lag resistor in the cross-coupled gate path
-------------------------------------------

To move the free-running frequency of a class-E tuned quad down to 8.4 GHz, a series
resistor of 40 to 120 ohm was put between each coupling capacitor and its gate, as a
lag network. Every value stopped self-oscillation, because the resistor takes more loop
gain than the pair has to spare. The free-running frequency is set by the feed coil
instead, and zero-voltage switching is given up.

Cross-coupled gate bias above the rail
--------------------------------------

The first quad took 1.2 to 1.4 V of cross-coupled gate bias, which gave the flattest
AM/PM. The bias block runs from the 1.2 V driver rail, which falls to 1.08 V at the slow
corners, so its hv replica can't hold ``vbx`` above about 0.95 V. The quad was resized
for 0.95 V (250 um cross-coupled pair, 2.2 pF coupling) at the cost of about 0.5 dB of
output power.

Slow gate bias after an envelope step
-------------------------------------

With 10 kohm gate-bias resistors, each envelope step moved the cross-coupled gate bias
through the coupling capacitor, and the output amplitude was still creeping by more
than 1 % two nanoseconds later. The resistors are now 2 kohm, which costs 0.04 dB of
output power and brings the time constant to about 4 ns.
