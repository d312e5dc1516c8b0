Design review
=============

The plan was reviewed twice before and during the first transistor-level design, by
reviewers who had only the specification, the locked limits and the plan. Each finding
below is a failing case worked by hand, with its severity, the fix taken and the test or
run that covers it. "Exists" says whether that test or run is in the project now.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - Cross-coupled gates tied to the drains sit at the envelope's DC level, so below
       about 0.75 V (and at 0.9 V when slow and cold) the pair has no gain and no
       free-running frequency.
     - blocker
     - Gates AC-coupled through cap_cmim and biased from ``vbx``, an hv replica.
       Degeneration kept and not bypassed.
     - ``osc`` at every corner, ``ampm``
     - yes
   * - Corners move the free-running frequency by several hundred MHz, and the locked
       phase follows asin(detuning / lock range), so AM/PM grows with detuning.
     - blocker
     - Lock range of at least 800 MHz, AM/PM budget includes the detuning term, two-bit
       trim if the corners move the frequency by more than 150 MHz.
     - ``osc`` printing ``fosc_ghz`` at every corner, ``lock``, ``ampm``
     - yes (trim not built)
   * - The finite-feed class-E drain peaks at 3.65 times its supply, so drain-gate of the
       injection device can pass 3.3 V when its gate swings below 0 V.
     - blocker
     - Every terminal pair of every quad device held to 3.1 V, injection-gate low point
       at least 0 V.
     - ``pout`` and ``lock`` printing ``vpair_v``
     - yes
   * - The driver can't put 1 V on the injection gates within 6 mW and the lv limit at
       ff_cold.
     - major
     - Driver budget 12 mW, lv cascode allowed, injection width sized first.
     - ``make driver-check`` (ff_cold stress, ss_hot swing), ``pout`` DC by supply
     - yes
   * - The quad's drain capacitance is two to four times the class-E ceiling, so the
       output chain loses more than planned.
     - major
     - Network loss budget 2 dB, output 9 dBm, drain efficiency 50 %, PAE 18 %.
     - ``pout`` printing drain power and drain efficiency
     - yes (turn-on bench not built)
   * - A clipped OFDM record spends most of its samples below 0.4 V, where the plan had
       no block data.
     - major
     - Block runs cover 0 to 0.9 V, the model refuses an envelope outside its data.
     - model tests and ``model`` bench
     - no, model not built
   * - Phase fitted at a fixed frequency reads a free-running tone 150 MHz away 1.9 dB
       low, and max minus min reads 176 and -178 degrees as 354 degrees.
     - major
     - ``swale.phase`` estimates the frequency with no input and wraps differences.
     - ``tests/test_phase.py``
     - yes
   * - A symmetric no-input deck never starts, and a hard kick forces a state noise
       would not reach.
     - major
     - Small deterministic kick through a resistor; a hundred-times kick must settle to
       the same output; a decaying record is refused.
     - ``osc``, phase test with a decaying tone
     - yes (large-kick bench not built)
   * - The first plan's runs came to 188 core-minutes, beyond a 2-core CI machine.
     - major
     - Per-bench CPU budgets, simulated time cut to settling plus measured cycles.
     - CPU time of each bench recorded in the README
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - With a trim code searched separately in each run, 8.2 GHz and 8.6 GHz can lock on
       different codes, so no static code covers the band.
     - major
     - One code for each corner or sample, chosen by a repeatable procedure (the
       free-running frequency) and held for every bench, with its pins on ``swale_pa``.
     - ``lock`` at both edges with the held code
     - no, trim not built
   * - Below the oscillation threshold there is no free-running frequency, so an Adler
       model must extrapolate, and a table built on the same guess hides the error.
     - major
     - Static AM/PM of table and amplifier from locked 8.4 GHz runs over 0 to 0.9 V,
       Adler's equation only for the dynamics.
     - ``model`` bench
     - no, model not built
   * - A class-E network at q near 1.4 is inductive by 34 degrees at 8.4 GHz, so a
       directly coupled pair free-runs near 9.4 GHz, outside the lock range.
     - major
     - The network was tuned on the transistor quad for output power, self-oscillation
       and AM/PM together, so the idle quad free-runs below 8.4 GHz (7.8 GHz at tt in ``osc``)
       and the stage locks from 8.0 to 8.8 GHz at every corner in ``lock``, both on the
       schematic. A lag resistor in the gate
       path was tried and stopped the oscillation. Zero-voltage switching is given up,
       and the free-running frequency budget is missed.
     - ``osc``, ``pout``, ``ampm``
     - yes
   * - Lock range fitted from input-referred phase includes the driver's phase slope, so
       the model halves the lock range and misses its 2 degree agreement.
     - major
     - Fit the lock range from dp-dn against gp-gn in the same runs; keep the
       input-referred phase for AM/PM.
     - ``model`` bench (``pout`` and ``lock`` already save the gate and drain nodes)
     - no, model not built
