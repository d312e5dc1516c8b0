swale datasheet
===============

swale is the power amplifier of a polar transmitter at 8.4 GHz on IHP SG13G2. You drive it
with a constant-envelope carrier on ``inp`` and ``inn`` and with the envelope on ``env``,
and its output amplitude follows ``env`` from 0 to 0.9 V. Inside, an hv cross-coupled pair
oscillates near the input frequency and an hv injection pair, switched by an lv driver,
locks it to the input.

EVM budget
----------

The budget comes from the stage's Python model (``swale.model``) at each corner, built from
transistor runs of the whole stage with the extracted quad at that corner. A seeded 20 MHz
64-QAM OFDM record (64-point FFT, 52 used subcarriers, cyclic prefix of 16, 40 symbols) is
clipped 8 dB above its rms level, scaled so that the clip needs the 0.9 V envelope, and
carried through the correction table and the model. The EVM is taken over the 48 data
subcarriers after one complex gain is removed, against the clipped record that your
front end sends. Each term is the EVM with that residual alone.

.. list-table:: EVM budget (dB), model bench of the signoff run named under Results
   :header-rows: 1

   * - Term
     - What it is
     - ss_cold (worst)
     - tt
   * - Total
     - every residual at once
     - EVM_SS_COLD
     - EVM_TT
   * - Envelope
     - the output's lag and the bias tail after an envelope change
     - ENV_SS_COLD
     - ENV_TT
   * - Locking dynamics
     - the oscillator's lag behind the input phase (Adler's equation)
     - LOCK_SS_COLD
     - LOCK_TT
   * - AM/PM
     - phase left by the 64-entry table
     - AMPM_SS_COLD
     - AMPM_TT
   * - AM/AM
     - amplitude left by the 64-entry table
     - AMAM_SS_COLD
     - AMAM_TT
   * - Floor
     - samples below the output at 0 V envelope (feedthrough)
     - FLOOR_SS_COLD
     - FLOOR_TT

The envelope term sets the EVM at every corner. After an envelope change the cross-coupled
gates' bias returns through their 500 ohm resistors and ``vbx`` with a time constant of 2 to
3 ns, and the output phase follows it. A static table cannot remove this memory. It is
largest at ss_cold. The clipping itself, which the budget leaves to your front end, gives
-47.6 dB against the ideal constellation.

SHARE_TEXT

Results
-------

RESULTS_TEXT

Ports and operating conditions
------------------------------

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

The gate voltage leads the injected current by about 36 degrees at tt, because part of the
injection is the capacitive current of the injection devices and the neutralisation. Solved
on the gate voltage, Adler's equation therefore takes that lead into f_free and f_L. The
fitted f_free sits well below the free-running frequency that ``osc`` measures and the
fitted f_L above the lock range of ``detune``. Their product with the cosine of the angle,
which sets the locking dynamics, is the same either way. At 0 V, where the drains have no
supply, the angles reach 111 to 121 degrees and the equation has no solution, so that level
keeps the mean angle as an offset and the f_L that gives the measured slope.

FIT_TEXT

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

PENDING_TEXT
