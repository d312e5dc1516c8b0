Design failures
===============

Each entry gives what failed, its cause and its fix. The earlier entries, up to the drawing
of the quad, come from the schematic at the typical corner, through the named bench in
``signoff sim`` or, for the quad and load on their own, from design sweeps with an ideal
8.4 GHz gate drive that are not kept in the project. Later entries name their netlist,
corner and run.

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
than 1 % two nanoseconds later. The resistors were cut to 2 kohm, which cost 0.04 dB of
output power and brought the time constant to about 4 ns (and later to 1 kohm, below).

AM/PM read before the bias settled
----------------------------------

With 4 ns envelope steps the ``ampm`` bench read 7.5 degrees and every fit passed its
settling checks, but the phase was still moving by about 0.3 degree per ns. Held for
16 ns the same circuit read 12 degrees. The cross-coupled gate bias recovered through
``vbx`` itself, whose 1.25 kohm replica stretched the time constant to about 17 ns. A
10 pF capacitor on ``vbx`` in the quad and 1 kohm gate-bias resistors bring it to about
3 ns, the bench now holds each step for 12 ns and fits 20 cycles, and the feed coil was
retuned from 0.6 to 0.66 nH, which took the settled spread to 6.4 degrees.

Bias too slow for a power-up run
--------------------------------

With 3 pF of decoupling on each output and 10 uA in each replica, ``vbx`` was still near
0 V 30 ns after the rail came up, because it has to charge both coupling capacitors. The
replicas now take 50 uA (``vbq``) and 100 uA (``vbx``) and the bias decoupling is 0.5 pF,
so the bias settles in about 200 ns, and ``func`` turns the input on at 250 ns.

Bias start-up hang at ss_cold
-----------------------------

A first start-up branch had its kick device's source on a loop node and left the beta
multiplier off at ss_cold. The kick's source is now on vss and the sense device is a
narrow copy of the loop device.

Kit subcircuits written as R and C elements
-------------------------------------------

Lines such as ``c1 a b cap_cmim`` fail in ngspice 45 with "unknown parameter". Every kit
resistor, capacitor and ``cparasitic`` is an X instance.

Driver with a choke to vdd
--------------------------

An nmos stage with its drain coil to vdd has its bulk at vss, so the drain may swing only
0.33 V at ff_cold before the drain-bulk pair passes 1.65 V, and the stage needed more
than 20 mW. A resistor feed to lower the drain tracked vdd and reached 1.73 V at ff_cold.
The driver is a push-pull pair on each leg, whose drain sits between the rails.

Driver pmos fed from vbn
------------------------

A pmos current feed mirrored from ``vbn`` followed the bias current, 39 uA at ss_hot and
62 uA at ff_cold, so the gate swing was least at ss_hot. The pmos is now biased from the
drain level and carries the nmos current.

Uneven injection-gate waveform
------------------------------

The hv gates' nonlinear capacitance put a second harmonic of about 0.04 V on the gates
and deepened the low point by 0.05 to 0.07 V. The gate coils' centre tap is a series
trap at 16.8 GHz.

PAE below 15 % at the typical corner
------------------------------------

With the first load (80 ohm balun arms, 1 nH series arms, 0.64 nH feed) the stage gave
14.0 % at tt, because the driver draws 20 mW. A driver of 140 um instead of 180 um gave
13.7 %, since the output fell with the gate swing. A load retuned for more drain current
(65 ohm arms, 0.8 nH series arms, 0.66 nH feed) gives 16.5 % at tt. At ss_hot the PAE is
still 14.3 %.

Gate network with two resonances
--------------------------------

The first driver had a tuned drain coil and a series-C, shunt-L step-up onto the gates,
so the drain-to-gate transfer had a second peak near 6.3 GHz, which the injection pair
fed back into the quad, and the stage oscillated at 6.31 GHz at ff_cold. The driver's
output now has one coil a side, from the gate to the centre tap. The push-pull pair feeds
its own drain, and a series capacitor from the drain to the gate forms a tapped-capacitor
step-up against the drain capacitance, so the gate coil against the gate is the only
odd-mode resonance.

Negative input resistance of the driver
---------------------------------------

With the tapped-capacitor load and the old input match (a series capacitor and a shunt
coil at the lv gates), the Miller feedback through the lv gate-drain capacitance gave the
input a real part of -39 ohm at 8.4 GHz at tt, and the driver had about 14 times more
gain than the gate swing needs. The input is now a 130 ohm termination and a shunt coil
at ``inp`` with a series capacitor to the gates. The gates then see a capacitive source,
and the excess input power is dropped in the termination.

Gate swing spread over the corners
----------------------------------

The constant-gm bias units run from 31 uA (ss_cold) to 60 uA (ff_cold), and the gm of the
short lv devices follows the current, so the nmos gm at ff_cold was 1.8 times that at
ss_hot and the gate swing was 1.26 times higher, which took the ff_cold low point below
0 V. Capacitive feedback from the drain to the lv gates and a differential shunt resistor
across them both made the spread worse. A pmos twice as wide, whose gm moves less over
the corners, and a gate coil set 5 % above the large-signal peak bring the spread to 1.12.

Slow injection-gate bias under RF
---------------------------------

When the input turns on, the nonlinear hv gate capacitance draws about 25 fC from
``vbq``, which had a source resistance of 1.9 kohm (2.5 kohm at ss_hot) and carried about
2.6 pF of gate network. The gate DC level dipped by about 10 mV and recovered with a time
constant of about 6 ns. The driver's own resistors are kept under 2 ns, and ``vbq`` now
comes from a replica run at a higher current, so its source resistance is a fraction of
that.

Oscillator that cannot do the work
----------------------------------

The stage was rebalanced so that a stronger cross-coupled pair would carry the drain
current and a small injection pair only set its phase. With these hv devices that does not
work at 8.4 GHz. Their fT is 7 to 12 GHz, and every femtofarad that a wider pair adds to
the tank costs coil loss at the same rate as it adds gm, so the loop gain is about
(fT/f0) x Q x (1 - network efficiency), 1.1 to 1.6 at 2 dB of network loss. Three design
points with a 400 to 550 um cross pair, a 300 to 400 um injection pair and a 0.63 V gate
swing (schematic, tt, ``pout`` and ``loopgain``) gave 1.07 with 2.31 dB of loss and
8.35 dBm, 1.26 with 2.63 dB and 8.22 dBm, and 1.45 with 2.98 dB and 7.85 dBm. Drain
efficiency stayed near 42 %, because both pairs conducted in class AB against a nearly
sinusoidal drain, and the stage stopped oscillating at ss_hot. The injection pair is
therefore switched hard again (300 um a side, a gate swing of about 0.8 V), the cross
pair is sized for self-oscillation, and the loop-gain budget of 2 stays open.

AM/PM of a centred oscillator
-----------------------------

With the free-running frequency centred on 8.4 GHz and a weak injection, AM/PM over 0.4
to 0.9 V was 30 to 50 degrees (schematic, tt). With no input, the free-running frequency
falls by about 240 MHz from 0.9 V to 0.4 V, because the cross pair's capacitance rises
near triode, and rsil from 0.5 to 8 ohm did not change that. The locking angle,
asin((f_in - f_free) / f_L), stays constant when the detuning grows in step with the lock
range, which rises about 2.25 times towards 0.4 V. The stage is therefore tuned with its
free-running frequency below the input. On the extracted quad at tt, moving it from 8.28
to 8.09 GHz took AM/PM from 18.0 to 10.0 degrees and the output from 8.55 to 8.21 dBm.
The free-running window of the architecture (8.4 GHz +- 150 MHz) and flat AM/PM exclude each
other here, so the window stays open.

Wiring on the drains
--------------------

The first drawing of the quad put 142 and 164 fF of wiring on the two drains, 62 fF between
them and 83 to 102 fF from each drain to its own sources, and in the whole stage the
oscillator's small-signal crossing fell from 8.58 to 7.78 GHz. The drains now run on
upper metal in spines that share no channel with the other side or the sources, and the
arrays are drawn in tiers that map onto themselves under a half turn with p and n
swapped. Each drain carries 122 fF of wiring, of which about 60 fF is the devices' own
strips and the capacitors' bottom plates, and the two sides agree within 0.4 fF. The wiring was widened later to cut its
resistance (``doc/attempts/rc_wiring_2.rst``), which put each drain at 169 fF, the two sides
within 0.1 fF.

Extracted quad too slow to simulate
-----------------------------------

Magic's extraction of the quad holds every finger as its own device, 832 in all with the
dummies, and ``pout`` on it takes about 140 s of analysis against 6 s on the schematic, so
the rows that name the extracted core would not fit in a CI run. The fingers are folded
(next entry).

Merged units that counted capacitance twice
-------------------------------------------

The first fold, ``layout/merge_fingers.py``, rebuilt each 10 um, four-finger unit of the
schematic with its extracted junction areas, but dropped the ``pre_layout=0`` that the
extraction writes on every finger. The kit's model then added back the overlap and fringe
capacitance that Magic had already extracted, about 50 fF more on each cross-coupled gate,
and a four-finger unit does not keep the gate resistance of four separate fingers. The load
was tuned on that netlist. With the same 0.37 nH feed at tt, the merged quad gave 8.77 dBm,
15.7 % PAE, a loop gain of 1.35 and 6.2 degrees of AM/PM (``signoff sim`` and CI of commit
f660346), while signoff's own finger-by-finger extraction gave 9.72 dBm, 21.1 % and 2.36
(``signoff sim`` with ``design/fingers.toml``) and 24.0 degrees (design review, finding 27). ``layout/fold_fingers.py`` now writes each set of identical
fingers once with ``m=`` their count, keeping every parameter as extracted, and refuses a
fold that loses, adds or changes a finger or any other line. The folded netlist gives the
fingers' figures to four digits (``make fold-check``), and the load was retuned on it.

Lock read while the stage was still pulling in
----------------------------------------------

With the retuned load, the 8 ns ``lock`` run at 8.2 GHz read 0.91 degree of drift at tt and
1.26 and 1.31 degrees at 8.2 and 8.6 GHz at ss_cold (``signoff sim`` with the folded quad,
commit 4ddbd05). The stage was still pulling in, and
in a run of 16 ns the drift at tt was 0.04 degree. The bench now runs 16 ns, and
``make settle`` doubles it again.

Bias copies starved at the low rail
-----------------------------------

At the 1.08 V rail the pmos copy that feeds the ``vbx`` replica had 0.12 V across it, and
the replica got 262 uA at ss_hot against 412 uA at tt. Every pmos of the mirror is now
four times wider, which halves its overdrive, and the reference resistor was raised to
keep 50 uA at tt.

Follower for the cross-coupled gate bias
----------------------------------------

A pmos flipped voltage follower was tried for ``vbx`` to cut its source resistance from
about 400 ohm to about 20 ohm. Its two poles lie within a factor of two of each other with
a loop gain near 60, so its output impedance peaked at 100 to 190 ohm near 300 MHz and a
current step rang for several cycles, and at ss_cold it had not settled 9 ns later.
Compensation at the follower's inner node made the peak larger. The follower was not
kept, and ``vbx`` comes from a plain replica of the cross-coupled unit.

A fit of numerical noise
------------------------

With a stage that did not oscillate, ``osc`` fitted a tone at -238 dBm to the ringing left
by the kick, and the frequency of that noise would have been judged. The post script now
refuses an output below -40 dBm.

Class-AB driver short of swing at ss_hot
----------------------------------------

The first class-AB driver (36 um nmos, 72 um pmos, shunt-coil input match) put 0.80 V on the
injection gates at tt for 5.3 mW but only 0.64 V at ss_hot. Its drain swing was limited by
current, not by the rail, and the weak ss_hot pmos held the drain 0.27 V below the rail. The
devices are now 58 um and 164 um, the step-up capacitor is 244 fF and the gate coil is 0.47 nH,
the value that gives the most swing at ss_hot, for 0.89 V at tt and 0.79 V at ss_hot.

Injection gates below 0 V with the gates on vbq
-----------------------------------------------

With the gates biased at vbq (0.75 V at tt, 0.70 V at ff_cold), a swing of 0.92 V at tt and 0.99 V
at ff_cold took the gate low point to -0.22 V and -0.35 V, and the driver drew 11.6 mW at ff_cold.
The gates need about 0.98 V at every corner, which the bias block now provides from one injection
unit at 300 uA. The higher level
also raises the hv gate capacitance at ff_cold, which detunes the gate network there, so the swing
at ff_cold falls to 0.85 V and the driver power to 9.1 mW.

Input match that held only under drive
--------------------------------------

A series capacitor and shunt coil chosen from the driven gate voltages matched the input to 45 dB
at tt, but the idle input (the small-signal deck) had a return loss of 9.9 dB at tt and 7.5 dB at
ff_cold, because the lv gate capacitance grows under drive. The two values are now chosen for the
worst of the idle and driven inputs over the four corners, which leaves at least 10.9 dB idle and
12 dB driven.

Pmos gate biased from its own drain
-----------------------------------

A 1.5 kohm resistor from each pmos gate to its own drain carries the drain and gate swings in
anti-phase, and cost 0.025 V of injection-gate swing at tt. Taking the pmos bias from the
midpoint of two resistors across the drains removed that loss, but its common-mode resistance
and capacitance came to over 3 ns. The pmos gate is now biased from its own drain level through
a 5 kohm, 100 fF low-pass (0.5 ns) and 1.5 kohm (1.4 ns with the coupling capacitor).

Lock drift from the gate-bias dip
---------------------------------

When the drive starts, the hv gates draw charge from vbq and their DC level dips by about 40 mV.
With a 500 ohm vbq source and 290 ohm at the gate centre tap it recovered with a time constant
of about 2 ns, and the lock bench read 1.01 degrees of drift at ss_cold, over its 1 degree
bound. The centre-tap resistor is now 100 ohm, and the drift is at most 0.79 degree with a 500
ohm source and 0.46 degree with 150 ohm.

Gate network that pulls the oscillator
--------------------------------------

The driver's gate network resonates near 8.0 GHz at the idle point, close to the quad's own tank,
and the injection pair and the 150 fF neutralisation couple the two. The quad's free-running
frequency rose from 8.37 GHz with the previous driver to 8.63 GHz at tt (8.80 GHz at ss_hot).
Moving the gate coil to 0.53 nH brings it back to 8.45 GHz but cuts the gate swing to 0.70 V, so
the driver keeps 0.47 nH and the feed of the load network was retuned instead.

AM/PM from the gate network
---------------------------

With this driver the output phase moves by 35 degrees between a 0.9 V and a 0.4 V envelope at tt.
The gate phase against the input accounts for 21 degrees of it, because the injection pair's input
admittance changes with the drain swing and the gate network is resonant. The quad's own locking
angle gives the other 14 degrees, and an ideal 0.88 V gate drive on the same quad gives 12 degrees.
A 1.5 kohm damping resistor across the gates changed the spread by less than 1 degree and cost
0.1 V of swing. On the extracted quad, with the feed set for a free-running frequency below the
input and the gate coil at 0.47 nH, AM/PM at tt is 8.2 degrees. A gate coil of 0.40 to 0.43 nH
gives 0.83 to 0.91 V of swing and 9.0 to 9.2 dBm, but 18 to 23 degrees of AM/PM, so the coil stays
at 0.47 nH.

Degeneration that steepens AM/PM
--------------------------------

The rsil in the cross-coupled sources was meant to hold the free-running frequency still
over the envelope. The first sweep changed rsil with the feed fixed, and read 6.2, 8.2 and
10.6 degrees of AM/PM at tt for 0.62, 1.99 and 3.98 ohm on the merged quad. That measured the
mistuning that rsil causes, because more rsil lowered the free-running frequency (8.00, 8.03
and 8.08 GHz). ``make rsil-sweep`` now re-centres the feed at each value for the AM/PM of the
design at tt. On the folded quad (``doc/rsil_sweep.csv``) 0.62, 1.99 and 3.73 ohm then reach
4.2 to 4.3 degrees at tt with 9.33, 9.05 and 8.73 dBm and 16.8, 15.7 and 14.6 % PAE, and
10.8 to 11.4 degrees at ss_hot. With the gates AC-coupled to a fixed ``vbx`` the rsil drops a
few millivolts and sets no current that follows the envelope, so it only costs output and
efficiency. The rsil stays at 0.62 ohm, the least that the drawn resistor holds (its two heads
are 0.45 ohm of it).

Adler's equation at zero envelope
---------------------------------

The model solves Adler's equation, sin(angle) = (f_in - f_free) / f_L, at each envelope level
from the locking angles at 8.3 and 8.5 GHz, read as the phase of ``dp``-``dn`` against
``gp``-``gn``. At 0 V the angles are 111 to 121 degrees at every corner, and their sines fall
with frequency, so the equation has no solution there. The gate voltage is not the injected
current. The gate-drain and neutralisation currents lead it by a quarter cycle, and with no
drain supply they carry most of the injection. The same lead shows at 0.9 V, where the
angle at tt is about 36 degrees larger than asin(0.4 GHz / 1.26 GHz) for the 8.00 GHz
free-running frequency of ``osc``. A level whose angles have no solution now keeps their
mean as a fixed offset, with the f_L that gives their slope. The fitted f_free at the other
levels lies well below the free-running frequency, and f_L above the lock range of
``detune``, but f_L cos(angle), which sets the locking dynamics, and the predicted angle at
8.4 GHz are the same either way.

Model block runs too short to settle
------------------------------------

The first block runs held every envelope level for 12 ns, and the levels from 0.1 to 0 V for
6 ns. At ss_cold the phase at 0.8 to 0.5 V would still have moved by 0.42 to 0.46 degree in
a run twice as long, and the 6 ns plateaus failed the fit's 1 % amplitude bound at 0.1 V at
every corner. At ff_cold the 0.9 V plateau, 8 ns long after the input phase step, was still
drifting. The holds are now 14 ns from 0.9 to 0.2 V and 10 ns at 0.1 and 0 V. To stay within
4 core-minutes, the 0.15 and 0.05 V levels were dropped and the run at 8.4 GHz stops at
0.4 V, which is all the agreement row reads.

A 2 ps time step in the model's runs
------------------------------------

With the transient's largest step at 2 ps instead of 1 ps the three block runs took 40 s
each instead of 70 s at tt, but the output phase moved by 3.6 degrees and the AM/PM from 0.9
to 0.4 V by 1 degree, so the 1 ps step of the other benches is kept.

The 0.1 V plateau at the edge of the amplitude bound
----------------------------------------------------

With the 0.1 and 0 V levels held 10 ns, the output amplitude at the end of the 0.1 V plateau
still changed by 0.97 % over 20 cycles at ss_cold, against the fit's 1 % bound (``signoff sim``
of the ``model`` bench with the extracted quad, commit 0bb6afa), and every slipped stage tried
for the model's fault went over it there. The cause is the tail of the cross-coupled gates: an
envelope step reaches them through the 2.2 pF coupling capacitors, about 56 mV for a 0.1 V step
at ss_cold in a copy of that run's 8.4 GHz deck that saves the gates, and they return through
the 500 ohm resistors and ``vbx`` with about 3 ns. At 0.1 V that tail is a large part of a
small output. Every level is now held 14 ns. The change at 0.1 V is 0.32 % at ss_cold
(``signoff sim``, commit 1def639), where the EVM moves by 0.01 dB and the agreement figure not
at all, and ngspice takes about 4 % longer.

Injection gates below 0 V on the faithful quad
----------------------------------------------

The folded quad keeps each finger's own gate resistance, which is lower than that of the
four-finger units of the merged netlist, so the injection gates swing more. With ``vbq``
from 300 uA the swing at ff_cold rose to 0.86 V and the gate low point fell to -0.04 V
(``signoff sim`` of ``driver``, commit 76ac76c). A smaller step-up capacitor raised the
swing, and a larger one lowered it only slowly (-0.02 V at 263 fF). ``vbq`` now comes from
400 uA in the injection unit, which raises it by about 55 mV, holds the low point at 0.08 V
at ff_cold and at tt gives 9.33 dBm, 16.8 % and 4.3 degrees against 9.24 dBm, 16.9 % and
5.3 degrees before (commit 6174ef9).

Phase ringing at 0.1 V in the model's runs
------------------------------------------

On the retuned stage the model refused the 8.3 GHz run at ss_cold (``signoff sim`` of the
``model`` bench, commit 6174ef9). At 0.1 V the phase moved by 0.335 degree from the first to
the second third of its 14 ns hold and by 0.016 degree in the last, and moves of opposite
sign are taken as a ring whose larger swing a longer run could still show. The 0.1 V level
is now held 21 ns, which reads the first third later in the tail, and the model takes the
run at ss_cold with -33.5 dB of EVM and 0.08 degree of agreement.

PAE below 15 % at 85 C
----------------------

With the feed at 0.45 nH the stage gave 13.2 to 14.0 % PAE at 85 C with typical
transistors, 13.9 to 14.1 % with slow and 11.5 to 12.7 % with fast ones, the least at 1.32 V
(the ``pae_hot`` row, ``signoff sim`` of ``pout``, commit 12dbc43). The feed held the
free-running frequency about 430 MHz below the input to flatten AM/PM, and the injection
switch then conducted through the drain's falling edge; hot, the quad's drain efficiency fell
to 28 to 32 %. Most of that AM/PM was not the oscillator's detuning but the injection gates'
phase, which lags as the envelope falls, because the gates' gate-drain capacitance loads the
tuned gate network more at a low drain voltage. The gate centre tap now follows about a sixth
of the envelope (4.7 kohm from ``env`` against 1 kohm from ``vbq``), which takes that
capacitance back out, and the cross-coupled gates follow 9 % of it (5 kohm against 500 ohm),
so the pair's current falls with the envelope and the locking angle holds still. The feed
then drops to 0.375 nH, about 200 MHz below the input at tt. ``pae_hot`` reads 15.2 to
17.8 % over its nine cases, and AM/PM is 3.0 degrees at tt and 9.0 at ss_hot. The loop
gain at tt falls from 1.98 to 1.73 (``signoff sim`` with the folded extracted quad, commit
6d1c001).

Injection gates at threshold with no envelope
---------------------------------------------

With the centre tap at 4.2 kohm from ``env`` and the reference resistor at 2.57 kohm, the
centre tap at a 0 V envelope sat near the hv threshold at ss_cold. The output there, about
-33 dBm of feedthrough, followed each millivolt of ``vbq``, which crept as the mirror
settled, and the ``model`` bench refused its runs as not settled: a phase would have moved
2.05 degrees at ss_cold and 0.36 at ss_hot in a run twice as long (``signoff sim`` of
``model`` with the folded extracted quad, on that circuit, which was not committed). Longer holds did not
settle it. ``vbq`` comes from two injection units at 800 uA, so the centre tap's current
moves it by a few millivolts only, the centre tap takes 4.7 kohm, which lifts it by about
15 mV at 0 V, and the reference resistor is 2.51 kohm. The model then takes every corner.

Bias creep read as a ring at 0.1 V
----------------------------------

With the envelope-following gate bias, the ``model`` bench refused the 8.3 GHz run at ss_hot
with the 0.1 V level held 21 ns: the phase moved 0.32 degree from the first to the second
third of the hold and 0.02 degree back in the last, and moves of opposite sign are read as a
ring (``signoff sim`` of ``model`` on the circuits of commit 6d1c001). Held 28 ns, the run at
ss_cold failed the same way with 0.42 degree. A copy of the run that saved the bias nodes
shows two tails. The cross-coupled gates and ``vbx`` return from each step with about 3 ns,
and then ``vbq``, ``vbn`` and ``vbx`` creep the other way by about a millivolt over tens of
nanoseconds. The pmos copies, near triode at the 1.08 V rail, couple each step of ``vbq`` and
``vbx`` into the mirror gate, which the beta multiplier recovers slowly through its 28 pF of
copy gates. 20 pF more on the mirror gate put the turn of the phase past 24 ns, but slowed the
start-up so that ``func`` lost 0.4 dB at tt and 1.7 dB at ss_hot, and mirror devices of half
the length turned it earlier; neither was kept. Every level is now held 14 ns, which reads the
phase after the gates' tail and before the creep turns it, and the model takes every corner
(EVM -35.1 dB at ss_cold against -35.1 dB with the 21 ns hold there). With every
hold doubled the model refuses the runs at ss_hot and ss_cold as not settled, by 0.33 and 0.45
degree (``make model-checks``), and that stays open in ``signoff/pending``.

AM/PM with mismatch at ss_cold
------------------------------

Before the envelope-following gate bias, mismatch sample 6 gave 10.22 degrees of AM/PM at
ss_cold against 10, and 9.68 at ss, 1.32 V and 85 C; the locked mismatch row runs at tt alone,
so no run had shown it. The sample lowers all three bias outputs together (``vbx`` by 39 mV),
a shift of the beta multiplier's reference current, whose loop devices are single 2 um by
0.13 um units, and the pair's locking angle followed ``vbx`` steeply. With the cross-coupled
and injection gates following the envelope the angle no longer rests on ``vbx`` alone: over
eight samples the spread is 1.05 to 4.08 degrees at ss_cold, 6.04 to 6.34 at ss, 1.32 V and
85 C, 7.74 to 9.17 at ss_hot and 1.12 to 1.44 at ff_cold (``signoff sim`` of ``ampm`` with
eight samples, commit 6d1c001), and the project's ``ampm_mismatch_corners`` row holds it at
the three corners. Loop devices of the same shape at four times the width and length were
tried for the reference, but they raise its current from 54 to 90 uA at tt and reverse its
corner order (107 uA at ss_cold), and were not kept; the reference is unchanged.
