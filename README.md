# swale

swale is the power amplifier of a polar transmitter for an X-band OFDM radio on IHP
SG13G2. The phase path arrives as a constant-envelope 8.4 GHz carrier on a differential
input, and the amplitude path is the envelope supply `env`, which feeds the switching
stage through the centre tap of its load network, so the output amplitude follows `env`
from 0 to 0.9 V. The stage is an injection-locked class-E quad: a cross-coupled hv pair
with rsil source degeneration oscillates on its own, and an hv injection pair, switched by
an lv class-AB driver, locks it to the input. The quad is drawn, and every row that names
the extracted core simulates it.

## Building and testing

You need ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, KLayout with its Python module,
Magic and Netgen, Python 3, and `signoff`, the project's sign-off tool. `signoff` judges
every row of the specification at every corner, runs DRC and LVS on the drawn quad, and
prints its verdict as its last line. Only `SIGNOFF PASS` is signed off.

Make a virtual environment with the Python packages once, then run the tests:

```
python3 -m venv --system-site-packages build/venv
build/venv/bin/pip install -r requirements.txt
PATH=$PWD/build/venv/bin:$PATH make test
```

`make test` draws and extracts the quad, runs the measurement tests, prints the open items of
`signoff/pending`, and then runs `signoff run` on each configuration in `signoff/`. `.ci/run`
does all of this from a bare machine, with the system packages it needs.

```
   vdd 1.2 V                                   env 0..0.9 V (bench source, 1 ohm)
      │                                              │
      ├───────────────────┐             ┌────────────┴────────────┐
 ┌────┴─────┐ vbn,vbq ┌───┴──────┐ gp,gn┌┴───────────┐  dp,dn  ┌──┴───────┐
 │   bias   ├────────►│  driver  ├─────►│    quad    ├────────►│   load   ├──► out 50 ohm
 │          ├──┐      │   (lv)   │      │    (hv)    │         │ network  │
 └──────────┘  │      └────▲─────┘      └─────▲──────┘         └──────────┘
               │ vbx       │ inp,inn          │
               └───────────┼──────────────────┘
                     (bench, 50 ohm a leg)
```

## Results

The figures of the table below come from the CI run of commit 33e087d (`.ci/run` on a clean clone with an
empty HOME, `build/signoff/swale/spec/table.md`), with the folded extracted quad in every row.
The bias, driver and load are schematics with estimated wire loads, which is why signoff calls
its rows "on the schematic". The input is 0 dBm available at 8.4 GHz and the envelope 0.9 V
unless a line says otherwise.

Every row of the specification is met at tt, including AM/PM over its eight mismatch samples
(2.7 to 8.4 degrees). At the other corners the stage meets every row but output power, PAE and
AM/PM at ss_hot (7.63 dBm, 14.1 % and 10.75 degrees) and the output after power-up there (7.26
dBm). The stage locks from 8.0 to 8.8 GHz at every corner, oscillates on its own at every
corner, and meets EVM (-33.5 dB at ss_cold) and the model's agreement (0.15 degree). Of the
project's own rows, loop gain (1.98 at tt, 1.33 at ss_hot), free-running frequency, bias
settling, injection turn-on, and the lock range and detuning term at ss_cold are open. Every
open item, with its reason, is in `signoff/pending`, which `make test` prints, and the run ends
`SIGNOFF OPEN`.

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power (dBm) | `pout` | 9.33 | 7.63 | 9.65 | 10.28 |
| Output power after power-up (dBm) | `func` | 9.18 | 7.26 | 9.49 | 10.26 |
| PAE (%) | `pout` | 16.8 | 14.1 | 20.6 | 17.9 |
| Envelope DC power, 1 ohm included (mW) | `pout` | 38.4 | 29.6 | 36.0 | 44.3 |
| Driver rail DC power, driver and bias (mW) | `pout` | 6.77 | 4.40 | 3.92 | 9.58 |
| Driver DC power (mW) | `driver` | 5.10 | 3.34 | 2.99 | 7.36 |
| Bias DC power (mW) | `startup` | 1.67 | 1.06 | 0.93 | 2.22 |
| Quad drain efficiency (%) | `pout` | 36.9 | 31.8 | 42.2 | 40.8 |
| Load network loss, drains to `out` (dB) | `pout` | 1.88 | 1.88 | 1.89 | 1.94 |
| Loop gain of the cross-coupled pair at 8.4 GHz | `loopgain` | 1.98 | 1.33 | 2.52 | 2.61 |
| Free-running frequency with no input (GHz) | `osc` | 7.97 | 8.10 | 8.20 | 7.88 |
| Output with no input (dBm) | `osc` | 8.25 | 5.13 | 8.75 | 9.37 |
| Lock range at 0.9 V and 0.4 V, from the slope (GHz) | `detune` | 1.34, 2.06 | 1.37, 1.89 | not settled | 1.52, 2.40 |
| Detuning term (degrees) | `detune` | 1.14 | -1.42 | not settled | 2.32 |
| AM/PM spread, 0.4 to 0.9 V (degrees) | `ampm` | 4.30 | 10.75 | 7.39 | 2.76 |
| AM/PM spread, eight mismatch samples (degrees) | `ampm` | 2.73 to 8.42 | | | |
| Feedthrough at 0 V against 0.9 V (dB) | `ampm` | -30.1 | -29.5 | -33.8 | -31.2 |
| Largest phase drift at 8.2 and 8.6 GHz (degrees) | `lock` | 0.03 | 0.04 | 0.17 | 0.05 |
| Largest phase drift at 8.0 and 8.8 GHz, stretch (degrees) | `lock` | 0.04 | 0.03 | 0.11 | 0.05 |
| Largest quad terminal pair (V) | `pout` | 1.82 | 1.79 | 1.80 | 1.74 |
| Largest lv terminal pair (V) | `driver` | 1.20 | 1.09 | 1.12 | 1.32 |
| Injection-gate swing and low point (V) | `driver` | 0.77, 0.22 | 0.77, 0.20 | 0.84, 0.08 | 0.80, 0.08 |
| Drain voltage at injection turn-on, share of peak | `pout` | 0.9999 | 0.9997 | 0.995 | 0.985 |
| Slowest bias node after an envelope step (ns) | `ampm` | 6.7 | 8.1 | 7.0 | 5.6 |
| EVM after the correction table, worst of five records (dB) | `model` | -41.7 | -38.7 | -33.5 | -45.1 |
| Model AM/PM against the transistors, 0.4 to 0.9 V (degrees) | `model` | 0.10 | 0.15 | 0.08 | 0.04 |
| Slope range at 0.9 V, the model's inverse slope of the locking angle (GHz) | `model` | 1.35 | 1.37 | 1.30 | 1.53 |

The stage trades AM/PM against output power and efficiency through one setting, the
free-running frequency. With no input it falls as the envelope falls, while the lock range
grows, so the locking angle holds still only when the oscillator sits below the input. The
feed coil puts it there, about 430 MHz below 8.4 GHz at tt, at the cost of the injection
switch turning on late in the drain swing. `make feed-sweep` records that trade:

| Feed (nH) | AM/PM at tt (deg) | Pout at tt (dBm) | PAE at tt (%) | f_free at tt (GHz) | AM/PM at ss_hot (deg) | Pout at ss_hot (dBm) | PAE at ss_hot (%) |
|---|---|---|---|---|---|---|---|
| 0.4 | 12.08 | 9.68 | 19.2 | 8.094 | 20.99 | 8.18 | 16.9 |
| 0.43 | 7.15 | 9.48 | 17.7 | 8.013 | 14.42 | 7.87 | 15.2 |
| 0.45 (chosen) | 4.30 | 9.33 | 16.8 | 7.972 | 10.75 | 7.63 | 14.1 |
| 0.47 | 1.76 | 9.17 | 15.9 | 7.939 | 7.61 | 7.38 | 13.0 |
| 0.49 | 0.54 | 9.01 | 15.0 | 7.910 | 4.96 | 7.12 | 12.0 |
| 0.52 | 3.41 | 8.76 | 13.8 | 7.875 | 1.78 | 6.73 | 10.7 |

The degeneration does not flatten AM/PM in this stage. The cross-coupled gates are
AC-coupled and biased from a fixed `vbx`, so the rsil drops only a few millivolts and sets
no current that follows the envelope. With the feed re-centred at each value for the same
AM/PM at tt (`make rsil-sweep`), more rsil costs output power and PAE:

| rsil (ohm) | Feed (nH) | AM/PM at tt (deg) | Pout at tt (dBm) | PAE at tt (%) | AM/PM at ss_hot (deg) | Pout at ss_hot (dBm) | PAE at ss_hot (%) |
|---|---|---|---|---|---|---|---|
| 0.62 | 0.450 | 4.30 | 9.33 | 16.8 | 10.75 | 7.63 | 14.1 |
| 1.99 | 0.467 | 4.23 | 9.05 | 15.7 | 11.10 | 7.25 | 12.9 |
| 3.73 | 0.489 | 4.20 | 8.73 | 14.6 | 11.40 | 6.83 | 11.7 |

The rsil is kept at 0.62 ohm, the least that the drawn resistor holds.

### The extracted quad

Magic extracts every finger of the quad as its own device, 832 with the dummies.
`layout/fold_fingers.py` writes each set of identical fingers once, with `m=` their count and
every parameter that the extraction wrote (`pre_layout=0` among them), and refuses a fold that
loses, adds or changes a finger or any other line. Each copy keeps its own gate resistance and
junction areas. The kit draws width and length mismatch once for each folded device, so each
side of a pair has four independent draws where the fingers have 120 (about 0.33 % of beta
from length mismatch against 0.06 % finger by finger), while threshold and mobility mismatch
scale with the total area as finger by finger. `make fold-check` runs the benches on the
folded netlist and on signoff's own finger-by-finger extraction at tt (`doc/fold_check.csv`):

| Figure at tt | Folded | Fingers | Tolerance |
|---|---|---|---|
| Output power (dBm) | 9.3281 | 9.3281 | 0.2 dB |
| PAE (%) | 16.767 | 16.767 | 1 point |
| Free-running frequency (GHz) | 7.9723 | 7.9723 | 30 MHz |
| Loop gain at 8.4 GHz | 1.9814 | 1.9814 | 10 % |
| AM/PM spread (degrees) | 4.2973 | 4.2973 | |
| ngspice CPU of `pout`, `osc`, `loopgain`, `ampm` (s) | 11, 31, 0.2, 79 | 166, 446, 9, 1353 | |

`make rc-check` runs `pout` at tt on the fingers with capacitance only and with a resistance
extraction (`doc/rc_check.csv`). The wiring costs 0.52 dB and 1.77 points of PAE (9.35 dBm and 16.86 % capacitance only, 8.83 dBm and 15.09 % with resistance), against 0.2 dB and 1 point. The
wiring was widened once, from 0.96 dB and 4.4 points, and the two attempts are in
`doc/attempts/`. CI extracts capacitance only.

### Design runs outside CI

| Run | What it shows | Result |
|---|---|---|
| `make fold-check` (`doc/fold_check.csv`) | The folded quad against signoff's own finger-by-finger extraction at tt | equal to every printed digit in `pout`, `osc`, `loopgain` and `ampm` |
| `make rc-check` (`doc/rc_check.csv`) | `pout` at tt on the fingers with a resistance extraction | 0.52 dB and 1.77 points below capacitance only, against 0.2 dB and 1 point (open) |
| `make feed-sweep` (`doc/feed_sweep.csv`) | AM/PM, output and PAE against the feed coil at tt and ss_hot | the table above |
| `make rsil-sweep` (`doc/rsil_sweep.csv`, `doc/rsil_sweep.png`) | The same, against rsil, with the feed re-centred at each value | the table above; with 3.73 ohm the `osc` run at ss_hot was still growing at 30 ns, so its free-running frequency reads none and the run ends with an error |
| `make mismatch-hot`, 8 samples at ss_hot | AM/PM with mismatch | not rerun on this stage |
| `make kick` (`doc/kick.csv`) | The CI kick and one a hundred times larger | the same output and frequency at every corner, ss_hot included (5.13 dBm at 8.10 GHz) |
| `make crossings` (`doc/crossings.csv`) | Each block's shortest bench at the four crossings | every block works; the fast, hot, low-supply crossing gives 7.92 dBm and 12.6 % PAE (open), and the other three meet output power and PAE |
| `make settle` (`doc/settling.csv`) | Every `ampm` hold, the `pout` run and the `lock` run doubled | the largest phase move is 0.17 degree at tt, 0.21 at ff_cold, 0.32 at ss_hot and 0.56 at ss_cold, where `vbn` creeps over the run (open); output power moves by at most 0.006 dB, and the lock drift stays under 0.2 degree |
| `make model-checks` (`doc/model_checks.csv`) | The `model` bench with every hold doubled, and with its 8.4 GHz run down to 0 V | not rerun on this stage; the file holds the figures of commit e970730 |

The fold, the resistance check and the sweeps were run with `signoff sim` on commits 3d06c82
and 906e8ce, whose benches and circuits other than the model deck are those of the CI run. The
design runs' CPU times were taken with other runs sharing the cores.

### CPU time

ngspice analysis time of one run at tt with the folded extracted quad, one thread each, in the
CI run of commit 33e087d, where every bench of both configurations shares the 8 cores.

| Bench | Seconds | Budget |
|---|---|---|
| `pout` | 5.7 | 60 |
| `driver` | 14.3 | |
| `lock` (one input frequency, 16 ns) | 14.0 | 60 |
| `osc` | 20.6 | 60 |
| `loopgain` | 0.4 | |
| `ampm` | 72.7 | 120 |
| `detune` | 66.4 | |
| `func` | 17.7 | 120 |
| `startup` | 0.7 | |
| `model` (three runs) | 442 to 463 a corner; 225 at ss_cold with `signoff sim` beside one other run (commit 906e8ce) | 240 |

The `model` row is open as `model-cpu` in `signoff/pending`. The whole of CI (`.ci/run` on a
clean clone of commit 33e087d with an empty HOME) took 12 minutes 44 seconds of wall time on 8
cores, including the eight mismatch samples of `ampm`, the `model` bench at four corners, the
five planted faults (three of them run the `model` bench at every corner), the layout's DRC and
LVS and the extraction.

## Using it

| Command | What it does |
|---|---|
| `make` | Draws and extracts the quad, then runs every bench at tt |
| `make test` | What CI runs: the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `make extract`, `make png` | The quad's GDS, its extraction with the fingers folded, its picture |
| `make fold-check`, `make rc-check`, `make feed-sweep`, `make rsil-sweep`, `make crossings`, `make settle`, `make kick`, `make model-checks`, `make mismatch-hot` | Design runs outside CI, recorded in `doc/` |
| `make plots RUN=folder` | The datasheet's plots from the `model` bench records in `folder` (the one that holds `low/`, `carrier/` and `high/`). Without `RUN` it takes `build/signoff/swale/spec/model/tt` of the last `signoff run`, or else `build/signoff/swale.sim.model/spec/model/tt` of `signoff sim signoff/swale.toml model --corner tt` |
| `signoff sim signoff/swale.toml pout --corner tt` | One bench at one corner, while designing |

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | 8.4 GHz differential input, 50 ohm a leg, 0 dBm available in total |
| `out` | out | Output into 50 ohm |
| `env` | supply | Envelope, 0 to 0.9 V, from a source of 1 ohm |
| `vdd` | supply | Driver and bias rail, 1.2 V within 10 % |
| `vss` | ground | |

## Design

| Block | File | Contents |
|---|---|---|
| Bias | `circuit/swale_bias.spice` | 4:1 lv beta multiplier with a 2.45 kohm rppd and a start-up branch, at 50 uA at tt. `vbn` from four 2 um lv units, `vbq` (1.04 V at tt) from one injection unit at 400 uA, `vbx` (0.95 V at tt) from four cross-coupled units at 1 mA, so that the gates recover quickly after an envelope step. |
| Driver | `circuit/swale_driver.spice` | Class-AB push-pull lv stage on each leg (58 um nmos, 164 um pmos) with a resonant input match, cross-neutralised lv gates, and a 244 fF tapped-capacitor step-up onto the injection gates with one 0.47 nH gate coil a side. |
| Quad | `circuit/swale_quad.spice`, `layout/swale_quad.py` | Injection pair of 300 um a side and cross-coupled pair of 350 um a side, each built from 10 um, four-finger hv units; 0.62 ohm rsil degeneration; 2.2 pF gate coupling with 500 ohm bias resistors; 150 fF from each injection gate to the opposite drain; 1 pF on `vbx` and 5 pF on `env`. Drawn as two common-centroid arrays with dummies. |
| Load | `circuit/swale_load.spice` | 0.45 nH feed coils to `env`, 0.45 nH series arms and a lattice balun with 60 ohm arms to 50 ohm. |
| Top | `circuit/swale_pa.spice` | Connects the four blocks. Not a listed cell. |
| Coil | `circuit/coil.spice` | The lumped coil with a Q of 10 at 8.4 GHz. Each block with coils includes it, because signoff wants every block netlist to define what it instantiates. |

![Layout of the quad](doc/swale_quad.png)

The layout script prints the quad's size as 85.6 um by 331.6 um. Each drain carries 169 fF of
wiring, and the two sides agree within 0.1 fF. The drains run on upper metal in spines, and the
two arrays' drain risers are joined by a TopMetal2 strap. signoff checks that the folded
netlist matches the layout.

The benches are in `bench/`, each an ngspice deck with a post script, and probe nets by
name. The post scripts take every figure over whole settled cycles with `swale.phase` and
refuse a record that has not settled. `doc/design_review.rst` holds the review findings and
their tests, and `doc/failures.rst` the design failures met so far.

The Python model is in `swale/model.py`, with the OFDM record and EVM in `swale/ofdm.py`. The
`model` bench (`bench/model.py` with the deck `bench/model.sp`) runs the whole stage locked at
8.3, 8.4 and 8.5 GHz through the netlists that signoff gives it, and `doc/datasheet.rst`
describes how the model is built and what it prints.

`tests/faults/` holds the planted faults, each run by CI on a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| `startup_pullup_off.patch` | The start-up pull-up has its gate on `vdd` | `bias_startup` |
| `rsil_pad_vias_missing.patch` | The rsil pads' vias are left out of the layout | LVS in `signoff/quad.toml` |
| `balun_cap_to_ground.patch` | The lattice balun's capacitor `xcbaln` runs from `bb` to `vss` instead of `out` | not caught: `model_agreement` reads 1.93 degrees at tt, 0.51 at ss_hot and 2.32 at ff_cold, but the model refuses the slipped stage's 8.3 GHz run at ss_cold as not settled; listed in `signoff/pending` |
| `stepup_cap_short_l.patch` | The driver's step-up capacitors have l=1.75u instead of 12.75u | not caught: `model_agreement` reads 5.13 degrees at tt, 4.12 at ss_hot and 6.30 at ff_cold, but the slipped stage does not settle at ss_cold; listed in `signoff/pending` |
| `vbx_copy_m2.patch` | The `vbx` copy device has m=2 instead of m=20 | not caught: the model refuses every corner's block runs as not settled, so `evm` has no value; listed in `signoff/pending` |

signoff counts a fault as caught only when its row fails with a value at the corners where it
runs, so a slipped stage that the model refuses as not settled at one corner is not caught,
however far it misses elsewhere. No planted circuit fault that moves a model figure is caught
on this stage, and that stays open in `signoff/pending` (figures from the CI run of commit
33e087d).

## Not built yet

The two-bit trim is not built, and no lever has yet moved the trade at the slow hot corner.
Every row that misses is listed with its figure in `signoff/pending`.
