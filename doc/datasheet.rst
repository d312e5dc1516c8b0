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

.. list-table:: EVM budget (dB), model bench of the signoff run named under Results
   :header-rows: 1

   * - Term
     - What it is
     - ss_cold (worst)
     - tt
   * - Total
     - every residual at once
     - -33.2
     - -41.3
   * - Envelope
     - the output's lag and the bias tail after an envelope change
     - -33.2
     - -41.5
   * - Locking dynamics
     - the oscillator's lag behind the input phase (Adler's equation)
     - -54.9
     - -56.4
   * - AM/PM
     - phase left by the 64-entry table
     - -76.0
     - -74.7
   * - AM/AM
     - amplitude left by the 64-entry table
     - -77.7
     - -75.1
   * - Floor
     - samples below the output at 0 V envelope (feedthrough)
     - -73.7
     - -66.0

The envelope term sets the EVM at every corner. After an envelope change the cross-coupled
gates' bias returns through their 500 ohm resistors and ``vbx`` with a time constant of 2 to
3 ns, and the output phase follows it. A static table cannot remove this memory. It is
largest at ss_cold. The clipping itself, which the budget leaves to your front end, gives
-47.6 dB against the ideal constellation.

With the clip at 0.9 V, 65 % of the samples and 30 % of the energy need less than 0.4 V at
tt, and 71 % and 36 % at ss_cold. The model's block runs therefore cover the envelope down
to 0 V.

.. list-table:: EVM and budget terms by corner (dB)
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Total (``evm`` row, at most -25)
     - -41.3
     - -38.6
     - -33.2
     - -44.6
   * - Envelope
     - -41.5
     - -38.6
     - -33.2
     - -44.9
   * - Locking dynamics
     - -56.4
     - -55.9
     - -54.9
     - -57.4
   * - AM/PM
     - -74.7
     - -74.1
     - -76.0
     - -74.8
   * - AM/AM
     - -75.1
     - -76.9
     - -77.7
     - -76.3
   * - Floor
     - -66.0
     - -63.8
     - -73.7
     - -69.1

With every hold of the block runs doubled (``make model-checks`` on commit e970730, extracted
quad, ``doc/model_checks.csv``), the EVM is 0.4 to 0.9 dB worse (-32.3 dB at ss_cold), because
the bias tail has a slower part than the 14 ns holds see. The figures above are those of the
holds that CI runs.

Results
-------

The figures come from ``signoff run signoff/swale.toml`` in ``.ci/run`` on a clean clone of
commit ed1a836, with an empty HOME. The quad is the extracted layout in every row, and the
bias, driver and load are schematics with estimated wire loads. The input is 0 dBm at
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
     - 8.77
     - 7.14
     - 9.10
     - 9.72
   * - Output after power-up from zero rails (dBm)
     - at least 8
     - 8.61
     - 6.70
     - 8.92
     - 9.69
   * - PAE (%)
     - at least 15
     - 15.7
     - 13.1
     - 19.4
     - 16.8
   * - Largest quad terminal pair (V)
     - at most 3.3
     - 1.63
     - 1.64
     - 1.63
     - 1.72
   * - DC power (mW)
     - at most 55 at tt
     - 41.6
     -
     -
     -
   * - Phase drift at 8.2 and 8.6 GHz (degrees)
     - at most 1
     - 0.46, 0.10
     - 0.45, 0.27
     - 1.01, 0.95
     - 0.17, 0.09
   * - AM/PM, 0.4 to 0.9 V (degrees)
     - at most 10
     - 6.2
     - 12.9
     - 9.8
     - 3.5
   * - AM/PM, eight mismatch samples (degrees)
     - at most 10
     - 4.7 to 9.7
     -
     -
     -
   * - Bias reference current after a rail ramp (uA)
     - at least 10
     - 55.3
     - 43.8
     - 33.1
     - 66.1
   * - Output with no input (dBm)
     - at least 0
     - 6.4
     - none settled in 30 ns
     - 7.4
     - 8.0
   * - EVM after the table (dB, model)
     - at most -25
     - -41.3
     - -38.6
     - -33.2
     - -44.6
   * - Model AM/PM against the transistors (degrees)
     - at most 2
     - 0.12
     - 0.14
     - 0.06
     - 0.05

Output power, PAE, AM/PM and self-oscillation are missed at ss_hot, and the phase drift at
8.2 GHz at ss_cold. The run therefore ends ``SIGNOFF OPEN``, with every missed row listed in
``signoff/pending``. Only ``SIGNOFF PASS`` is signed off.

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
   * - f_L at 0.9 V and 0.4 V (GHz)
     - 2.09, 3.32
     - 1.91, 3.11
     - 1.71, 2.34
     - 2.28, 3.46
   * - f_free at 0.9 V and 0.4 V (GHz)
     - 6.69, 5.64
     - 6.93, 5.85
     - 7.13, 6.60
     - 6.54, 5.60
   * - Lock range from the slope at 0.9 V, ``detune`` (GHz)
     - 1.20
     - 1.21
     - not settled
     - 1.30
   * - ``ampm_error_deg``, 0.4 to 0.9 V (degrees)
     - 0.12
     - 0.14
     - 0.06
     - 0.05
   * - Largest error after a 45 degree input phase step (degrees)
     - 1.98
     - 1.83
     - 2.12
     - 1.50
   * - Model AM/PM against an 8.4 GHz run from 0 to 0.4 V (degrees)
     - 0.26
     - 0.39
     - 0.30
     - 0.04

The phase-step figure drives Adler's equation with the gate phase that the 8.4 GHz run
measured after a 45 degree step of the input, and compares the locking angle with the run's,
every eighth of a cycle for 2 ns. The last row comes from ``make model-checks``, which runs
the 8.4 GHz run down to 0 V, because the table and the model share the predicted curve there
and CI checks it only from 0.4 V up.

The ``model`` bench took 285 to 287 CPU seconds of ngspice a corner in that CI run, with every
bench of both configurations sharing the 8 cores, which is over the 4 core-minute budget of the
plan. In CI of commit 2c8a0c4, with the same figures, it took 301 to 309 s. With ``signoff sim``
at ss_cold, beside one other model run, it took 162 s.
The Python part takes about 10 s.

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

   Layout of the quad, 85.6 um by 336 um, made by ``layout/swale_quad_png.py``.

Limits not met
--------------

``signoff/pending`` lists every open row with its reason. The rows that bear on using the IP
are these:

* Output power, PAE, AM/PM and self-oscillation at ss_hot, where the hv devices are slow and
  the driver's gate swing falls to 0.65 V.
* Phase drift at 8.2 GHz at ss_cold, 1.007 degrees against 1.
* The design budgets of loop gain (out of reach at 1.01 to 1.68 against 2), free-running
  frequency, bias settling (5.7 to 8.5 ns against 5 ns), injection turn-on, and the lock range
  and detuning term at ss_cold and ss_hot.
* Settled readings at ss_cold, and the model's EVM, which moves by up to 0.9 dB with every
  hold doubled.
