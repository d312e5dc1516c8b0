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
     - -33.5
     - -41.7
   * - Envelope
     - the output's lag and the bias tail after an envelope change
     - -33.5
     - -42.0
   * - Locking dynamics
     - the oscillator's lag behind the input phase (Adler's equation)
     - -55.6
     - -57.4
   * - AM/PM
     - phase left by the 64-entry table
     - -77.5
     - -77.7
   * - AM/AM
     - amplitude left by the 64-entry table
     - -79.3
     - -75.1
   * - Floor
     - samples below the output at 0 V envelope (feedthrough)
     - -73.1
     - -63.5

The envelope term sets the EVM at every corner. After an envelope change the cross-coupled
gates' bias returns through their 500 ohm resistors and ``vbx`` with a time constant of 2 to
3 ns, and the output phase follows it. A static table cannot remove this memory. It is
largest at ss_cold. The clipping itself, which the budget leaves to your front end, gives
-47.6 dB against the ideal constellation for the record of seed 1.

With the clip at 0.9 V, 66 % of the samples and 29 % of the energy of the worst record need
less than 0.4 V at tt, and 71 % and 35 % at ss_cold. The model's block runs therefore cover the envelope down
to 0 V.

.. list-table:: EVM and budget terms by corner (dB)
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Total (``evm`` row, at most -25)
     - -41.7
     - -38.7
     - -33.5
     - -45.1
   * - Envelope
     - -42.0
     - -38.8
     - -33.5
     - -45.5
   * - Locking dynamics
     - -57.4
     - -56.7
     - -55.6
     - -59.0
   * - AM/PM
     - -77.7
     - -74.6
     - -77.5
     - -77.1
   * - AM/AM
     - -75.1
     - -75.3
     - -79.3
     - -75.8
   * - Floor
     - -63.5
     - -62.0
     - -73.1
     - -66.3

The five records differ by about 0.8 dB, and seed 4 or 5 is the worst at every corner. With
every hold of the block runs doubled, the EVM of the stage before the retune was 0.4 to 0.9 dB
worse (``make model-checks`` on commit e970730, merged extracted quad, ``doc/model_checks.csv``),
because the bias tail has a slower part than the 14 ns holds see. That run has not been repeated
on this stage. The figures above are those of the holds that CI runs.

Results
-------

The figures come from ``signoff run signoff/swale.toml`` in ``.ci/run`` on a clean clone of
commit 33e087d, with an empty HOME. The quad is the folded extracted layout in every row, and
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
     - 9.33
     - 7.63
     - 9.65
     - 10.28
   * - Output after power-up from zero rails (dBm)
     - at least 8
     - 9.18
     - 7.26
     - 9.49
     - 10.26
   * - PAE (%)
     - at least 15
     - 16.8
     - 14.1
     - 20.6
     - 17.9
   * - Largest quad terminal pair (V)
     - at most 3.3
     - 1.82
     - 1.79
     - 1.80
     - 1.74
   * - DC power (mW)
     - at most 55 at tt
     - 45.1
     - 
     - 
     - 
   * - Largest phase drift at 8.2 and 8.6 GHz (degrees)
     - at most 1
     - 0.03
     - 0.04
     - 0.17
     - 0.05
   * - AM/PM, 0.4 to 0.9 V (degrees)
     - at most 10
     - 4.30
     - 10.75
     - 7.39
     - 2.76
   * - AM/PM, eight mismatch samples (degrees)
     - at most 10
     - 2.73 to 8.42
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
     - 8.25
     - 5.13
     - 8.75
     - 9.37
   * - EVM after the table (dB, model)
     - at most -25
     - -41.7
     - -38.7
     - -33.5
     - -45.1
   * - Model AM/PM against the transistors (degrees)
     - at most 2
     - 0.10
     - 0.15
     - 0.08
     - 0.04

Output power, PAE and AM/PM are missed at ss_hot, and the output after power-up there. The run
therefore ends ``SIGNOFF OPEN``, with every missed row listed in ``signoff/pending``. Only
``SIGNOFF PASS`` is signed off.

The rsil degeneration does not flatten AM/PM in this stage. The cross-coupled gates are
AC-coupled and biased from a fixed ``vbx``, so the rsil drops only a few millivolts and sets no
current that follows the envelope. With the feed re-centred at each value for the same AM/PM
at tt (``make rsil-sweep``, ``doc/rsil_sweep.csv``), 0.62, 1.99 and 3.73 ohm give 9.33, 9.05
and 8.73 dBm and 16.8, 15.7 and 14.6 % PAE at tt, so more degeneration only costs output and
efficiency. The stage keeps 0.62 ohm, the least that the drawn resistor holds. AM/PM is set by
the feed coil, which places the free-running frequency below the input (``doc/feed_sweep.csv``).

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
     - 2.43, 3.64
     - 2.32, 3.38
     - 2.04, 2.55
     - 2.68, 3.99
   * - Gate-referred centre frequency at 0.9 V and 0.4 V (GHz)
     - 6.38, 5.40
     - 6.53, 5.61
     - 6.82, 6.44
     - 6.20, 5.21
   * - Slope range at 0.9 V and 0.4 V (GHz)
     - 1.35, 2.06
     - 1.37, 1.90
     - 1.30, 1.63
     - 1.53, 2.40
   * - Lock range from the slope at 0.9 V, ``detune`` (GHz)
     - 1.34
     - 1.37
     - not settled
     - 1.52
   * - ``ampm_error_deg``, 0.4 to 0.9 V (degrees)
     - 0.10
     - 0.15
     - 0.08
     - 0.04
   * - Largest error after a 45 degree input phase step (degrees)
     - 1.45
     - 1.34
     - 1.79
     - 1.16

The phase-step figure drives Adler's equation with the gate phase that the 8.4 GHz run
measured after a 45 degree step of the input, and compares the locking angle with the run's,
every eighth of a cycle for 2 ns. ``make model-checks`` runs the 8.4 GHz run down to 0 V,
because the table and the model share the predicted curve there and CI checks it only from
0.4 V up. It has not been rerun on this stage.

The ``model`` bench took 442 to 463 CPU seconds of ngspice a corner in that CI run, with every
bench of both configurations sharing the 8 cores, which is over the 4 core-minute budget. With
``signoff sim`` at ss_cold, beside one other run, it took 225 s. The Python part takes about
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

* Output power, PAE and AM/PM at ss_hot, where the cross pair's current and loop gain fall
  (1.33 against 1.98 at tt), and the fast, hot, low-supply crossing (7.92 dBm, 12.6 %).
* The design budgets of loop gain (out of reach, 1.33 to 2.61 against 2), free-running
  frequency, bias settling (5.6 to 8.1 ns against 5 ns), injection turn-on, and the lock range
  and detuning term at ss_cold, where the ``detune`` bench does not settle.
* The wiring resistance of the drawn quad, which costs 0.52 dB and 1.77 points of PAE in a
  resistance extraction that CI does not run (``doc/rc_check.csv``).
* Settled readings at ss_cold and ss_hot, where doubling every ``ampm`` hold moves a phase by
  up to 0.56 degree.
