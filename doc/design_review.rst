Design review
=============

The architecture was reviewed before and during the first transistor-level design, by
reviewers who had only the specification, the locked limits and the architecture. The first
stage was then measured as a whole, the architecture was revised from those measurements and
reviewed again, and the drawn and modelled stage was measured once more.
Each finding below is a failing case, with its severity, the fix taken and the test or run
that covers it. "Exists" says whether that test or run is in the project now.

Architecture review
-------------------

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
     - ``driver`` bench at every corner (lv stress, gate swing, driver power), ``pout`` DC by
       supply
     - yes
   * - The quad's drain capacitance is two to four times the class-E ceiling, so the
       output chain loses more than budgeted.
     - major
     - Network loss budget 2 dB, output 9 dBm, drain efficiency 50 %, PAE 18 %.
     - ``pout`` printing drain power, drain efficiency and the drain voltage at the injection
       switch's turn-on (``turnon_share``) at every corner
     - yes
   * - A clipped OFDM record spends most of its samples below 0.4 V, where the architecture
       had no block data.
     - major
     - The model's block runs cover 0 to 0.9 V in ten levels. The model refuses an envelope
       outside them and prints the share of samples and of energy below 0.4 V.
     - ``tests/test_model.py`` (a table from 0.4 V refuses a sample at 0.2 V), the ``model``
       bench at every corner
     - yes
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
     - ``osc``, phase test with a decaying tone, ``make kick`` (a kick a hundred times
       larger settles to the same output and frequency within 0.01 dB at every corner)
     - yes
   * - The first architecture's runs came to 188 core-minutes, beyond a 2-core CI machine.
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
     - The block runs are locked and cover 0 to 0.9 V, so the curves below 0.4 V are
       measured, not extrapolated. They are taken at 8.3 and 8.5 GHz rather than 8.4 GHz,
       because the agreement row would otherwise pass by construction (the last finding of
       the review of the revised architecture). Table and model share the predicted 8.4 GHz curve,
       so a design run compares it with an 8.4 GHz transistor run down to 0 V.
     - ``model`` bench, ``make model-checks`` (``ampm_error_low_deg`` in
       ``doc/model_checks.csv``)
     - yes
   * - A class-E network at q near 1.4 is inductive by 34 degrees at 8.4 GHz, so a
       directly coupled pair free-runs near 9.4 GHz, outside the lock range.
     - major
     - The network is tuned on the transistor quad for output power, self-oscillation
       and AM/PM together, so the idle quad free-runs below 8.4 GHz (7.97 GHz at tt in
       ``osc``) and the stage locks from 8.0 to 8.8 GHz at every corner in ``lock``, both
       with the folded extracted quad. A lag resistor in the gate path was tried and stopped
       the oscillation. Zero-voltage switching is given up, and the free-running frequency
       budget is missed.
     - ``osc``, ``pout``, ``ampm``
     - yes
   * - Lock range fitted from input-referred phase includes the driver's phase slope, so
       the model halves the lock range and misses its 2 degree agreement.
     - major
     - The locking angle is the phase of ``dp``-``dn`` against ``gp``-``gn`` in the same
       runs. The input-referred phase is kept for AM/PM.
     - ``model`` bench, ``tests/test_model.py`` (known f_free and f_L given back)
     - yes

Review of the first transistor-level stage
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - The cross-coupled pair is a weak oscillator: loop gain 1.21 at tt and 0.70 at
       ss_hot, free-running at 7.78 GHz, no oscillation at ss_hot.
     - blocker
     - ``vbx`` from a replica of the pair's own unit at 250 uA a unit, pmos mirrors that
       hold their current at the 1.08 V rail, a 350 um pair. A loop gain of 2 is out of
       reach with these devices at 2 dB of network loss (``doc/failures.rst``, "Oscillator
       that cannot do the work"); the stage oscillates at every corner, with a loop gain
       of 1.15 at ss_hot.
     - ``loopgain`` with the ``loop_gain`` and ``single_mode`` rows, ``osc`` with the
       ``self_oscillation`` and ``free_running`` rows
     - yes (rows open)
   * - The stage is driven by its injection pair at a large locking angle, the switch turns
       on at 99 % of the drain peak, and the driver draws 20 mW.
     - blocker
     - A class-AB driver of 6 mW that switches a 300 um injection pair. The balance was
       tried the other way, with a small injection pair, and lost output, efficiency and
       AM/PM. The switch still turns on near the drain peak, because the free-running
       frequency is held below the input for flat AM/PM.
     - ``pout`` (``turnon_share``, DC by supply) with the ``injection_turn_on`` row,
       ``driver`` with the ``driver_power`` row
     - yes (turn-on row open)
   * - A second mode at 6.31 GHz at ff_cold, made by the driver's gate network through the
       injection pair.
     - blocker
     - One odd-mode coil on each gate, and the injection pair's gate-drain capacitance
       neutralised.
     - ``loopgain`` (every susceptance crossing and its gain) with the ``single_mode`` row,
       ``osc`` at every corner
     - yes
   * - AM/PM grows with rsil in an injection-driven stage.
     - major
     - The rsil value is chosen from a sweep on the final stage.
     - ``make rsil-sweep``, ``doc/rsil_sweep.csv`` and ``doc/rsil_sweep.png``
     - yes
   * - Feedthrough at zero envelope only 15 dB below the 0.9 V output.
     - blocker
     - 150 fF from each injection gate to the opposite drain, sized at zero envelope.
     - ``ampm`` stepping to 0 V with the ``feedthrough`` row, the ``model`` bench's floor
       term (``evm_floor_db``)
     - yes
   * - Readings not settled: the phase still moves 0.1 to 0.15 degree per ns at the end of
       each ``ampm`` step.
     - major
     - ``vbx`` from four replica units at 1 mA and 500 ohm gate-bias resistors, ``vbn`` and
       ``vbq`` from stiffer replicas, 12 ns holds and a 24 ns plateau at 0 V.
     - ``make settle`` (``doc/settling.csv``), the ``bias_settling`` row
     - yes (ss_cold and the row open)
   * - Injection-gate low point -0.24 V at ff_cold.
     - major
     - ``vbq`` at about 0.99 V from one injection unit at 300 uA, which holds the low point
       above 0 V at the driver's swing.
     - ``driver`` with the ``gate_low`` row
     - yes
   * - A runner of the project's own beside ``signoff sim``, and a netlist reader that a flat
       extracted quad would defeat.
     - major
     - The ``driver`` bench. Benches probe nets by name, and the drawn quad labels them.
     - ``driver`` bench, the extracted quad in every row
     - yes
   * - The quad is 110 repeated instances, and ``ampm`` costs 114 s.
     - minor
     - ``m=`` on the kit transistors, and the extracted quad's identical fingers folded into
       ``m=`` copies.
     - CPU seconds per bench in the README
     - yes
   * - The block diagram drew ``vbx`` into the driver and ``env`` into the quad.
     - minor
     - Diagram fixed.
     - Reading
     - yes

Review of the revised architecture
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - Detuning at the corners turns into AM/PM through the lock range's growth at low
       envelope.
     - blocker
     - The lock range is 1.34 GHz at tt, and the free-running frequency is placed where the
       detuning grows in step with the lock range, which keeps the locking angle's own change
       at 8.4 GHz to 1.1 degrees at tt (``detune``, folded extracted quad). The trim is not
       built.
     - ``detune`` with the ``lock_range`` and ``detuning`` rows, ``ampm`` at every corner
     - yes (rows open at ss_cold)
   * - Class-E stress from a long conduction angle at the optimum duty.
     - blocker
     - The stage runs far below the class-E optimum. The largest terminal pair is 1.82 V
       (``pout`` at tt, folded extracted quad), so no duty limit is needed.
     - ``pout`` with the ``quad_stress_budget`` row at every corner (``injection_duty``
       printed)
     - yes
   * - A 0.1 V envelope step moves the cross-coupled gates by 80 mV, and a 19 ns bias time
       constant leaves about 1 degree after 10 ns.
     - major
     - As for the readings above.
     - ``make settle``, the ``bias_settling`` row, the ``func`` envelope steps
     - yes
   * - CPU of a ten-level ``ampm`` and of the model.
     - major
     - ``m=``, folded extraction, ``ampm`` steps 0.9 to 0.4 V and 0 V. The model's runs hold
       ten levels and stop the 8.4 GHz run at 0.4 V.
     - CPU seconds per bench and the CI wall time in the README
     - yes (the model bench is over its 4 core-minutes under CI's load, ``model-cpu`` open)
   * - ``m=`` draws width and length mismatch once for all copies.
     - minor
     - Accepted as pessimistic.
     - ``ampm_mismatch``
     - yes
   * - Lock range and feedthrough both grow with the injection pair's width.
     - major
     - Neutralisation, checked at 0.9 V for loop gain and lock range.
     - ``ampm`` (``feedthrough_db``), ``lock`` at both edges, ``loopgain``
     - yes
   * - A model whose AM/PM comes from 8.4 GHz runs, checked against another 8.4 GHz run,
       measures only repeatability, and a wrong f_L or a flipped sign in Adler's equation
       moves the EVM but not the agreement.
     - major
     - The model is built from runs at 8.3 and 8.5 GHz, and its 8.4 GHz AM/PM is a
       prediction, which the ``model_agreement`` row compares with a separate 8.4 GHz run.
     - ``model`` bench at every corner, ``tests/test_model.py`` (f_free of 8.45 GHz and f_L
       of 500 MHz given back, -5.74 degrees predicted at 8.4 GHz), the balun capacitor
       fault, which moves ``ampm_error_deg`` to 2.52 degrees at tt (refused at ss_cold as not
       settled, so not counted as caught; ``signoff run --only faults`` on commit 6d1c001)
     - yes

Review of the drawn and modelled stage
--------------------------------------

The stage with its drawn quad and model was measured again: a clean-clone CI run, waveforms
at tt and ss_hot, the drawn quad's extraction rebuilt and compared device by device, a power
breakdown by device, the degeneration re-centred at each value, and the model against runs
it was not built on. The figures in the fix column come from ``signoff sim`` with the folded
extracted quad at commit 6174ef9 unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - The merged extraction counted the devices' overlap and fringe capacitance twice,
       because it dropped the ``pre_layout=0`` that the extraction writes. The load had been
       tuned on it, and on the faithful netlist the same stage gave 24 degrees of AM/PM at tt.
     - blocker
     - ``layout/fold_fingers.py`` folds identical fingers into ``m=`` copies that keep every
       parameter, and refuses a fold that changes any finger or other line. The load was
       retuned on it.
     - ``tests/test_fold.py``, ``make fold-check`` (``doc/fold_check.csv``)
     - yes
   * - On the faithful netlist the feed coil sets one trade of AM/PM against PAE, and the
       slow hot corner misses output power, PAE and AM/PM on any point of it.
     - blocker
     - The injection and cross-coupled gate biases follow the envelope, which holds AM/PM
       at its sources, and the feed is cut to 0.375 nH: 8.16 dBm, 17.7 % and 8.95 degrees
       at ss_hot.
     - ``make feed-sweep`` (``doc/feed_sweep.csv``), ``signoff run`` at every corner,
       ``signoff/pending``
     - yes
   * - The injection pair burns the efficiency: its gate peaks about 56 degrees before the
       drain minimum, so it conducts through the whole falling edge.
     - major
     - Not yet fixed. ``pout`` prints the drain voltage at the injection switch's turn-on
       (0.94 of the drain peak at tt).
     - ``pout`` (``turnon_share``, ``injection_duty``); a breakdown by device is not yet a bench
       figure
     - no
   * - The slow hot corner loses current, not threshold, and no single lever of bias,
       driver, feed, balun, arms or widths closed ss_hot.
     - major
     - Not fixed at its cause. The envelope-following gate biases and the shorter feed bring
       output power and PAE at ss_hot over their limits, but the cross pair's loop gain is
       1.15 there against 1.73 at tt.
     - ``loopgain`` and ``pout`` at every corner
     - yes (loop gain open)
   * - The degeneration was judged with the feed fixed, which measured the mistuning that
       rsil causes.
     - major
     - The sweep re-centres the feed at each rsil for equal AM/PM at tt, and output and PAE
       fell as rsil grew. The gates' DC level now follows 9 % of the envelope through
       resistors; the sweep was not rerun on that stage.
     - ``make rsil-sweep`` (``doc/rsil_sweep.csv``)
     - yes (not rerun on this stage)
   * - Wiring resistance of the drawn quad: about 1.2 ohm from each rsil head to its units,
       1.4 ohm of ``vss`` between the rsil low heads, 1.2 to 1.3 ohm from each drain to its
       port and 2.3 ohm between the arrays.
     - major
     - Drain, gate, source and ``vss`` paths widened and the arrays joined on TopMetal2. The
       resistance extraction still costs more than 0.2 dB (``doc/rc_check.csv``), and the row
       stays open with its attempts in ``doc/attempts/``.
     - ``make rc-check``
     - yes (open)
   * - The dp riser crossed seven n source buses and the dn riser eight.
     - minor
     - Both risers span each array from ring to ring. dp-xsn and dn-xsp are 2.03 and 2.14 fF,
       and every other side-against-side pair agrees within 0.2 fF.
     - The extracted netlist's couplings
     - yes
   * - The model's "f_L" is not the lock range, and its EVM came from the best of ten OFDM
       seeds at ss_cold.
     - minor
     - The model's Adler figures are named as referred to the gate (``adler_bw_gate``,
       ``adler_centre_gate``), and ``slope_range`` gives the inverse slope that ``detune``
       measures. The EVM is the worst of seeds 1 to 5.
     - ``tests/test_model.py`` (a known 42 degree offset), the ``model`` bench
     - yes
   * - The cross-gate bias network sets the EVM: after each 0.1 V envelope step the output
       phase recovers with about 3 ns.
     - major
     - Not yet fixed.
     - The model's envelope term at every corner, the ``bias_settling`` row
     - yes (row open)
   * - Flipping the sign of ``ampm_error`` or taking its minimum, taking the minimum in
       ``step_error``, or doubling the memory term passed every test.
     - major
     - Known-answer tests for each, checked against each mutation.
     - ``tests/test_model.py``
     - yes

Review of the architecture revised from the drawn stage
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - The thesis's form of the degeneration needs the cross-coupled gates above the 1.08 V
       rail at a 0.9 V envelope.
     - blocker
     - Not built. A trial with a testbench-side gate supply is not yet run.
     - A recorded trial
     - no
   * - A bias that holds the cross pair's current at ss_hot has no headroom.
     - major
     - Not yet tried: a wider pair biased lower at tt.
     - A lever table at tt, ss_hot and ss_cold
     - no
   * - The retune alone cannot meet the rows met before at every corner.
     - major
     - The load is retuned for tt, and every row that misses at another corner is listed
       in ``signoff/pending`` with its figure.
     - ``signoff run`` at every corner, ``signoff/pending``
     - yes
   * - The free-running window conflicts with flat AM/PM.
     - major
     - The ``free_running`` row stays listed with that reason. No trim is built.
     - The row's reason in ``signoff/pending``
     - yes
   * - The worst recorded case is a crossing, not a corner.
     - major
     - The crossings are rerun on the retuned stage and listed.
     - ``make crossings`` (``doc/crossings.csv``)
     - yes
   * - PAE missed 15 % at 85 C with typical and fast transistors, which no corner ran.
     - major
     - Injection and cross-coupled gate biases follow the envelope; feed cut to 0.375 nH.
     - ``pae_hot`` row
     - yes
   * - AM/PM with mismatch missed 10 degrees at ss_cold; the mismatch row ran at tt alone.
     - minor
     - Envelope-following gate biases cut the angle's dependence on ``vbx``; reference unchanged.
     - ``ampm_mismatch_corners`` row
     - yes
