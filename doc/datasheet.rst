swale datasheet
===============

EVM budget
----------

swale is the power amplifier of a polar transmitter at 8.4 GHz on IHP SG13G2. Its EVM budget
comes from the stage's Python model (``swale.model``) at each corner, built from
transistor runs of the whole stage with the extracted quad at that corner. Five seeded 20 MHz
64-QAM OFDM records (64-point FFT, 52 used subcarriers, cyclic prefix of 16, 40 symbols, seeds
1 to 5) are clipped 8 dB above their rms level, scaled so that the clip needs the 0.9 V
envelope, and carried through the correction table and the model. The EVM is taken over the 48
data subcarriers after one complex gain is removed, against the clipped record that your
front end sends, and the worst of the five records is reported. Each term is the EVM of that
worst record with that residual alone.

.. list-table:: EVM budget (dB), worst of five OFDM records, model bench of the CI run named under Results
   :header-rows: 1

   * - Term
     - What it is
     - ss_cold (worst)
     - tt
   * - Total
     - every residual at once
     - -35.1
     - -42.3
   * - Envelope
     - the output's lag and the bias tail after an envelope change
     - -35.2
     - -42.4
   * - Locking dynamics
     - the oscillator's lag behind the input phase (Adler's equation)
     - -54.2
     - -55.6
   * - AM/PM
     - phase left by the 64-entry table
     - -81.1
     - -76.2
   * - AM/AM
     - amplitude left by the 64-entry table
     - -87.5
     - -79.7
   * - Floor
     - samples below the output at 0 V envelope (feedthrough)
     - -97.4
     - -64.7

The envelope term sets the EVM at every corner. After an envelope change the cross-coupled
gates' bias returns through their 500 ohm resistors and ``vbx`` with a time constant of 2 to
3 ns, and the output phase follows it. A static table cannot remove this memory. It is
largest at ss_cold. The clipping itself, which the budget leaves to your front end, gives
-47.6 dB against the ideal constellation for the record of seed 1.

With the clip at 0.9 V, 66 % of the samples and 29 % of the energy of the worst record need
less than 0.4 V at tt, and 67 % and 30 % at ss_cold. The model's block runs therefore cover the envelope down
to 0 V.

.. list-table:: EVM and budget terms by corner (dB)
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Total (``evm`` row, at most -25)
     - -42.3
     - -37.7
     - -35.1
     - -46.7
   * - Envelope
     - -42.4
     - -37.7
     - -35.2
     - -47.0
   * - Locking dynamics
     - -55.6
     - -54.3
     - -54.2
     - -57.3
   * - AM/PM
     - -76.2
     - -76.9
     - -81.1
     - -78.0
   * - AM/AM
     - -79.7
     - -84.2
     - -87.5
     - -84.0
   * - Floor
     - -64.7
     - -71.5
     - -97.4
     - -63.9

The five records differ by about 0.5 dB, and seed 4 or 5 is the worst at every corner. With
every hold of the block runs doubled (``make model-checks`` on commit 6d1c001,
``doc/model_checks.csv``), the EVM is 0.2 dB better at tt and 0.9 dB better at ff_cold, and no
level's phase moves by more than 0.22 degree. At ss_hot and ss_cold the model refuses the
doubled runs as not settled, so those corners are not checked this way. The figures above are
those of the holds that CI runs.

Results
-------

The figures come from ``signoff sim`` of every bench of ``signoff/swale.toml`` at the four
corners on commit 6d1c001. The quad is the folded extracted layout in every row, and
the bias, driver and load are schematics with estimated wire loads. The input is 0 dBm at
8.4 GHz and the envelope 0.9 V unless a row says otherwise.

.. list-table:: Rows of the specification by corner
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Output power (dBm)
     - at least 8
     - 9.64
     - 8.16
     - 9.87
     - 10.52
   * - Output after power-up from zero rails (dBm)
     - at least 8
     - 9.43
     - 7.42
     - 9.63
     - 10.48
   * - PAE (%)
     - at least 15
     - 20.2
     - 17.7
     - 24.1
     - 20.8
   * - Largest quad terminal pair (V)
     - at most 3.3
     - 1.79
     - 1.75
     - 1.77
     - 1.74
   * - DC power (mW)
     - at most 55 at tt
     - 40.7
     - 
     - 
     - 
   * - Largest phase drift at 8.2 and 8.6 GHz (degrees)
     - at most 1
     - 0.03
     - 0.04
     - 0.10
     - 0.05
   * - AM/PM, 0.4 to 0.9 V (degrees)
     - at most 10
     - 2.96
     - 8.95
     - 1.90
     - 1.14
   * - AM/PM, eight mismatch samples (degrees)
     - at most 10
     - 2.68 to 2.98
     - 7.74 to 9.17
     - 1.05 to 4.08
     - 1.12 to 1.44
   * - Bias reference current after a rail ramp (uA)
     - at least 10
     - 53.9
     - 42.6
     - 32.1
     - 64.5
   * - Output with no input (dBm)
     - at least 0
     - 7.88
     - 3.54
     - 8.31
     - 9.31
   * - EVM after the table (dB, model)
     - at most -25
     - -42.3
     - -37.7
     - -35.1
     - -46.7
   * - Model AM/PM against the transistors (degrees)
     - at most 2
     - 0.05
     - 0.17
     - 0.22
     - 0.04

Every row is met at every corner but the output after power-up at ss_hot, where the output is
still rising at the end of the run. The run therefore ends ``SIGNOFF OPEN``, with every missed
row listed in ``signoff/pending``. Only ``SIGNOFF PASS`` is signed off.

PAE at 85 C holds with each corner's transistors and passives at every supply: 16.8 to 17.8 %
with typical, 17.4 to 17.7 % with slow and 15.2 to 16.7 % with fast transistors, the least at
1.32 V (the project's ``pae_hot`` row).

AM/PM is held by biases that follow the envelope. The driver's gate centre tap takes about a
sixth of the envelope, which offsets the injection gates' phase lag at a low drain voltage, and
the cross-coupled gates take 9 % of it, so the pair's current falls with the envelope and the
locking angle holds still. The feed coil places the free-running frequency about 200 MHz below
the input at tt (``doc/feed_sweep.csv``). The rsil degeneration drops only a few millivolts,
because the cross-coupled gates are AC-coupled and biased through resistors, and the stage keeps
0.62 ohm, the least that the drawn resistor holds.

Ports and operating conditions
------------------------------

You drive swale with a constant-envelope carrier on ``inp`` and ``inn`` and with the envelope
on ``env``, and its output amplitude follows ``env`` from 0 to 0.9 V. Inside, an hv cross-coupled pair
oscillates near the input frequency and an hv injection pair, switched by an lv driver,
locks it to the input.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - Differential carrier, 50 ohm a leg, 0 dBm available in total
   * - ``out``
     - out
     - Output into 50 ohm
   * - ``env``
     - supply
     - Envelope, 0 to 0.9 V, from a source of 1 ohm or less
   * - ``vdd``
     - supply
     - Driver and bias rail, 1.2 V
   * - ``vss``
     - ground
     -

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Range
   * - Carrier frequency
     - 8.2 to 8.6 GHz (locks), 8.4 GHz nominal
   * - Input power
     - 0 dBm available
   * - Envelope
     - 0 to 0.9 V
   * - ``vdd``
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Process
     - the kit's tt, ss and ff corners with their resistor and capacitor corners
   * - Start-up
     - apply the carrier and envelope no sooner than 250 ns after ``vdd`` reaches its level

Correction table and model
--------------------------

Your front end must hold a static table that maps each wanted output amplitude to an
envelope voltage and a phase correction. The model builds it with 64 entries, evenly spaced
in output amplitude up to the output at 0.9 V, with linear interpolation between them.
Amplitudes below the output at 0 V cannot be reached and are sent at 0 V, which is the floor
term above.

The model is built as follows at each corner:

#. The ``model`` bench runs the whole stage locked at 8.3 and 8.5 GHz, with the envelope
   stepped from 0.9 V down to 0 V in ten levels, each held until it has settled. A third run
   at 8.4 GHz covers 0.9 to 0.4 V and serves only the agreement row.
#. At each level ``swale.phase`` reads the output amplitude, the output phase against the
   input, and the locking angle, which is the phase of ``dp``-``dn`` against ``gp``-``gn``
   plus 180 degrees. A reading is refused unless a run twice as long would move its phase
   by less than 0.3 degree, which is estimated from the readings at a third, two thirds and
   the whole of each hold.
#. At each level, Adler's equation, sin(angle) = (f_in - f_free) / f_L, is solved for
   f_free and f_L from the two locking angles, and gives the angle at 8.4 GHz. The output's
   amplitude and the amplifier's own phase (output phase plus locking angle, the phase of
   driver and load) are interpolated to 8.4 GHz.
#. The step responses after each envelope step give the amplitude's lag and the phase's
   slow tail, which the model carries as a first-order memory.
#. The OFDM record is carried through the table and the model, with Adler's equation
   integrated for the phase dynamics.

Adler's equation is fitted without an offset on the locking angle read against the gate
voltage, so its figures are referred to the gate. The gate-referred Adler bandwidth
(``adler_bw_gate``) and centre frequency (``adler_centre_gate``) are not the lock range and
the free-running frequency. The angle at the gate differs from the angle between injection
and tank by a fixed offset of about 40 degrees, because part of the injection is the
capacitive current of the injection devices and the neutralisation, and two runs cannot fit
that offset as well. Both fits give nearly the same locking angle at 8.4 GHz and the same
slope of the angle against input frequency. The slope range (``slope_range``) is the inverse
of that slope, f_L cos(angle - offset). It sets the locking dynamics and is the figure that
the ``detune`` bench measures. At 0 V, where the drains have no supply, the angles pass 90
degrees and the equation has no solution, so that level keeps the mean angle as an offset and
the f_L that gives the measured slope.

.. list-table:: Adler's parameters referred to the gate voltage, and the model's checks
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gate-referred Adler bandwidth at 0.9 V and 0.4 V (GHz)
     - 1.67, 2.16
     - 1.42, 1.80
     - 1.35, 1.60
     - 2.08, 2.61
   * - Gate-referred centre frequency at 0.9 V and 0.4 V (GHz)
     - 7.37, 7.01
     - 7.64, 7.40
     - 7.74, 7.76
     - 7.06, 6.69
   * - Slope range at 0.9 V and 0.4 V (GHz)
     - 1.32, 1.66
     - 1.20, 1.49
     - 1.17, 1.47
     - 1.59, 1.97
   * - Lock range from the slope at 0.9 V, ``detune`` (GHz)
     - 1.32
     - 1.20
     - not settled
     - 1.59
   * - ``ampm_error_deg``, 0.4 to 0.9 V (degrees)
     - 0.05
     - 0.17
     - 0.22
     - 0.04
   * - Largest error after a 45 degree input phase step (degrees)
     - 0.81
     - 0.95
     - 1.49
     - 0.88

The phase-step figure drives Adler's equation with the gate phase that the 8.4 GHz run
measured after a 45 degree step of the input, and compares the locking angle with the run's,
every eighth of a cycle for 2 ns. ``make model-checks`` runs the 8.4 GHz run down to 0 V,
because the table and the model share the predicted curve there and CI checks it only from
0.4 V up. On commit 6d1c001 it gives 0.04, 0.19, 0.30 and 0.09 degree of agreement from 0 to
0.9 V at tt, ss_hot, ss_cold and ff_cold.

The ``model`` bench took 531 to 540 CPU seconds of ngspice a corner in ``signoff sim`` of the
four corners at once on the 8 cores (commit 6d1c001), which is over the 4 core-minute budget.
The Python part takes about
6 s, 2.4 s of it for the five OFDM records.

The model refuses an envelope outside the range its runs measured, and a record that is
missing, cut short, garbled or not settled.

Curves
------

Each plot is made by ``doc/datasheet_plots.py`` from the ``model`` bench records of the
signoff run named under Results, at tt, with the extracted quad. Lines are the model and
points the transistors.

.. figure:: pout_pae.png

   Output power and PAE against envelope at 8.4 GHz. PAE counts the envelope, driver and
   bias DC power against the 0 dBm available input.

.. figure:: amam_ampm.png

   AM/AM and AM/PM at 8.4 GHz, with the 8.3 and 8.5 GHz runs that the model is built from.

.. figure:: lock_range.png

   Locking angle against input frequency at 0.9 and 0.4 V, Adler's equation as fitted from
   the runs at 8.3 and 8.5 GHz.

.. figure:: swale_quad.png

   Layout of the quad, 85.6 um by 331.6 um as the layout script prints it, made by
   ``layout/swale_quad_png.py``.

Limits not met
--------------

``signoff/pending`` lists every open row with its reason. The rows that bear on using the IP
are these:

* The output after power-up at ss_hot, 7.42 dBm against 8, which is still rising when the
  ``func`` run ends; the settled output there is 8.16 dBm.
* The design budgets of loop gain (out of reach, 1.15 to 2.37 against 2), free-running
  frequency at tt and ff_cold, bias settling (6.3 to 8.9 ns against 5 ns), injection turn-on,
  and the lock range and detuning term at ss_cold, where the ``detune`` bench does not settle.
* The wiring resistance of the drawn quad, which costs 0.51 dB and 2.27 points of PAE in a resistance extraction that CI
  does not run (``doc/rc_check.csv``).
* Settled readings. Doubling every ``ampm`` hold moves the phase at 0 V by 2.41 degrees at
  ss_cold, where the output is 45 dB below its 0.9 V level (from 0.4 to 0.9 V by at most 0.26
  degree), the slowest bias node reads 9.6 to 16.8 ns, and the feedthrough at ss_cold moves
  by 0.09 dB; with every hold of the model's runs doubled the model refuses its runs at ss_hot
  and ss_cold as not settled.
