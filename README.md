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

The figures of the table below come from `signoff sim` of every bench at the four corners on
commit 6d1c001, with the folded extracted quad in every row (`build/signoff/swale/spec/table.md`
holds the same rows after `signoff run`). The bias, driver and load are schematics with
estimated wire loads, which is why signoff calls its rows "on the schematic". The input is 0
dBm available at 8.4 GHz and the envelope 0.9 V unless a line says otherwise.

Every row of the specification is met at every corner, AM/PM over its eight mismatch samples
included, but the output after power-up at ss_hot (7.42 dBm against 8), where the output is
still rising at the end of the run. The stage locks from 8.0 to 8.8 GHz at every corner,
oscillates on its own at every corner, holds at least 15.2 % PAE at 85 C with typical, slow
and fast transistors at every supply, and meets EVM (-35.1 dB at ss_cold) and the model's
agreement (0.22 degree). Of the project's own rows, loop gain (1.73 at tt, 1.15 at ss_hot),
free-running frequency at tt and ff_cold, bias settling, injection turn-on, and the lock range
and detuning term at ss_cold are open. Every open item, with its reason, is in
`signoff/pending`, which `make test` prints, and the run ends `SIGNOFF OPEN`.

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power (dBm) | `pout` | 9.64 | 8.16 | 9.87 | 10.52 |
| Output power after power-up (dBm) | `func` | 9.43 | 7.42 | 9.63 | 10.48 |
| PAE (%) | `pout` | 20.2 | 17.7 | 24.1 | 20.8 |
| Envelope DC power, 1 ohm included (mW) | `pout` | 33.4 | 26.3 | 31.2 | 39.2 |
| Driver rail DC power, driver and bias (mW) | `pout` | 7.29 | 5.01 | 4.83 | 10.16 |
| Driver DC power (mW) | `driver` | 5.29 | 3.75 | 3.71 | 7.50 |
| Bias DC power (mW) | `startup` | 2.02 | 1.34 | 1.13 | 2.67 |
| Quad drain efficiency (%) | `pout` | 46.3 | 41.5 | 52.3 | 49.4 |
| Load network loss, drains to `out` (dB) | `pout` | 2.01 | 2.04 | 2.04 | 2.06 |
| Loop gain of the cross-coupled pair at 8.4 GHz | `loopgain` | 1.73 | 1.15 | 2.08 | 2.37 |
| Free-running frequency with no input (GHz) | `osc` | 8.22 | 8.35 | 8.44 | 8.10 |
| Output with no input (dBm) | `osc` | 7.88 | 3.54 | 8.31 | 9.31 |
| Lock range at 0.9 V and 0.4 V, from the slope (GHz) | `detune` | 1.32, 1.67 | 1.20, 1.49 | not settled | 1.59, 1.97 |
| Detuning term (degrees) | `detune` | -1.61 | -0.95 | not settled | -0.89 |
| AM/PM spread, 0.4 to 0.9 V (degrees) | `ampm` | 2.96 | 8.95 | 1.90 | 1.14 |
| AM/PM spread, eight mismatch samples (degrees) | `ampm` | 2.68 to 2.98 | 7.74 to 9.17 | 1.05 to 4.08 | 1.12 to 1.44 |
| Feedthrough at 0 V against 0.9 V (dB) | `ampm` | -30.6 | -33.2 | -44.8 | -30.3 |
| Largest phase drift at 8.2 and 8.6 GHz (degrees) | `lock` | 0.03 | 0.04 | 0.10 | 0.05 |
| Largest phase drift at 8.0 and 8.8 GHz, stretch (degrees) | `lock` | 0.07 | 0.07 | 0.12 | 0.05 |
| Largest quad terminal pair (V) | `pout` | 1.79 | 1.75 | 1.77 | 1.74 |
| Largest lv terminal pair (V) | `driver` | 1.18 | 1.07 | 1.14 | 1.31 |
| Injection-gate swing and low point (V) | `driver` | 0.81, 0.15 | 0.79, 0.16 | 0.85, 0.06 | 0.82, 0.05 |
| Drain voltage at injection turn-on, share of peak | `pout` | 0.94 | 0.95 | 0.89 | 0.90 |
| Slowest bias node after an envelope step (ns) | `ampm` | 8.5 | 6.3 | 8.9 | 7.1 |
| EVM after the correction table, worst of five records (dB) | `model` | -42.3 | -37.7 | -35.1 | -46.7 |
| Model AM/PM against the transistors, 0.4 to 0.9 V (degrees) | `model` | 0.05 | 0.17 | 0.22 | 0.04 |
| Slope range at 0.9 V, the model's inverse slope of the locking angle (GHz) | `model` | 1.32 | 1.20 | 1.17 | 1.59 |

Three kinds of figure in this table are not settled, and stay open as settled readings in
`signoff/pending`: with every `ampm` hold doubled (`make settle`) the slowest bias node reads
9.6 to 16.8 ns and the feedthrough at ss_cold moves by 0.09 dB, and with every hold of the
`model` bench doubled (`make model-checks`) the model refuses its runs at ss_hot and ss_cold.

PAE at 85 C, the project's `pae_hot` row, with each corner's transistors and passives taken
hot at every supply (`pout`):

| Transistors and passives | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt | 17.8 % | 17.3 % | 16.8 % |
| ss, wcs (ss_cold's) | 17.7 % | 17.7 % | 17.4 % |
| ff, bcs (ff_cold's) | 16.7 % | 15.9 % | 15.2 % |

AM/PM has two sources in this stage, and each is held by a bias that follows the envelope.
The injection gates' phase lags as the envelope falls, because their gate-drain capacitance
loads the tuned gate network more at a low drain voltage. The driver's gate centre tap
therefore takes about a sixth of the envelope through 4.7 kohm against 1 kohm from `vbq`,
which lowers that capacitance's share at a low envelope. The oscillator's locking angle
moves with the detuning and the lock range, and the cross-coupled gates take 9 % of the
envelope through 5 kohm against their 500 ohm bias resistors, so the pair's current falls
with the envelope and the angle holds still. The feed coil then sets the free-running
frequency about 200 MHz below the input at tt, which trades AM/PM at ss_hot against output
and PAE. `make feed-sweep` records that trade:

| Feed (nH) | AM/PM at tt (deg) | Pout at tt (dBm) | PAE at tt (%) | f_free at tt (GHz) | AM/PM at ss_hot (deg) | Pout at ss_hot (dBm) | PAE at ss_hot (%) |
|---|---|---|---|---|---|---|---|
| 0.34 | 10.12 | 9.76 | 21.4 | 8.416 | 18.30 | 8.31 | 18.8 |
| 0.36 | 5.86 | 9.71 | 20.8 | 8.293 | 12.80 | 8.25 | 18.3 |
| 0.375 (chosen) | 2.96 | 9.64 | 20.2 | 8.220 | 8.95 | 8.16 | 17.7 |
| 0.39 | 0.74 | 9.57 | 19.5 | 8.160 | 5.40 | 8.04 | 17.0 |
| 0.41 | 2.89 | 9.45 | 18.6 | 8.096 | 1.15 | 7.85 | 15.9 |
| 0.45 | 8.23 | 9.17 | 16.7 | 8.007 | 5.78 | 7.39 | 13.7 |

The chosen feed keeps about a degree of AM/PM and 0.16 dB of output power in hand at ss_hot.

The rsil degeneration does not set the pair's current in this stage. The cross-coupled gates
are AC-coupled and their DC bias comes from `vbx` and the envelope through resistors, so the
rsil drops only a few millivolts. `make rsil-sweep`, with the feed re-centred at each value for
the same AM/PM at tt, was run on the stage before the envelope-following gate bias (commit
33e087d, `doc/rsil_sweep.csv`): 0.62, 1.99 and 3.73 ohm gave 9.33, 9.05 and 8.73 dBm and 16.8,
15.7 and 14.6 % PAE at tt, and it has not been rerun on this stage. The rsil is kept at 0.62
ohm, the least that the drawn resistor holds.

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
| Output power (dBm) | 9.645 | 9.645 | 0.2 dB |
| PAE (%) | 20.2 | 20.2 | 1 point |
| Free-running frequency (GHz) | 8.2198 | 8.2198 | 30 MHz |
| Loop gain at 8.4 GHz | 1.7266 | 1.7266 | 10 % |
| AM/PM spread (degrees) | 2.9606 | 2.9606 | |
| ngspice CPU of `pout`, `osc`, `loopgain`, `ampm` (s) | 16, 43, 0.7, 94 | 198, 514, 17, 1769 | |

`make rc-check` runs `pout` at tt on the fingers with capacitance only and with a resistance
extraction (`doc/rc_check.csv`). The wiring costs 0.51 dB and 2.27 points of PAE (9.66 dBm and
20.26 % capacitance only, 9.15 dBm and 17.99 % with resistance), against 0.2 dB and 1 point.
The wiring was widened once, from 0.96 dB and 4.4 points, and the two attempts are in
`doc/attempts/`. CI extracts capacitance only.

### Design runs outside CI

| Run | What it shows | Result |
|---|---|---|
| `make fold-check` (`doc/fold_check.csv`) | The folded quad against signoff's own finger-by-finger extraction at tt | equal to every printed digit in `pout`, `osc`, `loopgain` and `ampm` |
| `make rc-check` (`doc/rc_check.csv`) | `pout` at tt on the fingers with a resistance extraction | 0.51 dB and 2.27 points below capacitance only, against 0.2 dB and 1 point (open) |
| `make feed-sweep` (`doc/feed_sweep.csv`) | AM/PM, output and PAE against the feed coil at tt and ss_hot | the table above |
| `make rsil-sweep` (`doc/rsil_sweep.csv`, `doc/rsil_sweep.png`) | The same, against rsil, with the feed re-centred at each value | not rerun on this stage; the file holds the figures of commit 33e087d, quoted above |
| `make mismatch-hot`, 8 samples at ss_hot | AM/PM with mismatch | 7.74 to 9.17 degrees, as the project's `ampm_mismatch_corners` row in CI |
| `signoff sim signoff/swale.toml ampm --corner ss_cold --at temp=85 --at vdd=1.32 --samples 8` | AM/PM with mismatch with slow transistors at 85 C and 1.32 V | 6.04 to 6.34 degrees |
| `make kick` (`doc/kick.csv`) | The CI kick and one a hundred times larger | the same output and frequency at every corner, ss_hot included (3.54 dBm at 8.35 GHz) |
| `make crossings` (`doc/crossings.csv`) | Each block's shortest bench at the four crossings | every block works, and every crossing meets output power and PAE; the fast, hot, low-supply crossing gives 8.70 dBm and 16.9 % |
| `make settle` (`doc/settling.csv`) | Every `ampm` hold, the `pout` run and the `lock` run doubled | from 0.4 to 0.9 V the largest phase move is 0.07 degree at tt, 0.16 at ss_hot and ff_cold and 0.26 at ss_cold; at 0 V the phase at ss_cold, 45 dB below the 0.9 V output, moves 2.41 degrees (open); output power moves by at most 0.006 dB, and the lock drift stays under 0.1 degree |
| `make model-checks` (`doc/model_checks.csv`) | The `model` bench with every hold doubled, and with its 8.4 GHz run down to 0 V | at tt and ff_cold no phase moves by more than 0.22 degree and the EVM by 0.2 and 0.9 dB; at ss_hot and ss_cold the model refuses the doubled runs as not settled (open); from 0 to 0.9 V the agreement is 0.04 to 0.30 degree |

The design runs were made with `signoff sim` on commit 6d1c001, but the rsil sweep, which was
run on commit 33e087d before the envelope-following gate bias. The design runs' CPU times were
taken with other runs sharing the cores.

### CPU time

ngspice analysis time of one run at tt with the folded extracted quad, one thread each, in the
`signoff sim` runs of commit 6d1c001 that the results table comes from, where other runs
shared the 8 cores.

| Bench | Seconds | Budget |
|---|---|---|
| `pout` | 11.1 | 60 |
| `driver` | 6.2 | |
| `lock` (one input frequency, 16 ns) | 10.6 to 14.9 | 60 |
| `osc` | 22.7 | 60 |
| `loopgain` | 0.2 | |
| `ampm` | 67.0 | 120 |
| `detune` | 40.9 | |
| `func` | 27.7 | 120 |
| `startup` | 0.4 | |
| `model` (three runs) | 531 to 540 a corner, with the four corners' twelve runs at once | 240 |

The `model` row is open as `model-cpu` in `signoff/pending`. The whole of CI (`.ci/run` on a
clean clone with an empty HOME) runs the eight mismatch samples of `ampm` at every corner, the `model` bench at
four corners, the five planted faults (three of them run the `model` bench at every corner),
the layout's DRC and LVS and the extraction; it has not been timed on this stage.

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
| Bias | `circuit/swale_bias.spice` | 4:1 lv beta multiplier with a 2.51 kohm rppd and a start-up branch, at about 50 uA at tt. `vbn` from four 2 um lv units, `vbq` (0.98 V at tt) from two injection units at 800 uA, `vbx` (0.95 V at tt) from four cross-coupled units at 1 mA, so that the gates recover quickly after an envelope step. |
| Driver | `circuit/swale_driver.spice` | Class-AB push-pull lv stage on each leg (58 um nmos, 164 um pmos) with a resonant input match, cross-neutralised lv gates, and a 244 fF tapped-capacitor step-up onto the injection gates with one 0.47 nH gate coil a side. The gates' centre tap is fed from `vbq` through 1 kohm and from `env` through 4.7 kohm. |
| Quad | `circuit/swale_quad.spice`, `layout/swale_quad.py` | Injection pair of 300 um a side and cross-coupled pair of 350 um a side, each built from 10 um, four-finger hv units; 0.62 ohm rsil degeneration; 2.2 pF gate coupling with 500 ohm bias resistors to `vbx` and 5 kohm to `env`; 150 fF from each injection gate to the opposite drain; 1 pF on `vbx` and 5 pF on `env`. Drawn as two common-centroid arrays with dummies. |
| Load | `circuit/swale_load.spice` | 0.375 nH feed coils to `env`, 0.45 nH series arms and a lattice balun with 60 ohm arms to 50 ohm. |
| Top | `circuit/swale_pa.spice` | Connects the four blocks. Not a listed cell. |
| Coil | `circuit/coil.spice` | The lumped coil with a Q of 10 at 8.4 GHz. Each block with coils includes it, because signoff wants every block netlist to define what it instantiates. |

![Layout of the quad](doc/swale_quad.png)

The layout script prints the quad's size as 85.6 um by 331.6 um. Each drain carries 172 fF of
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
| `balun_cap_to_ground.patch` | The lattice balun's capacitor `xcbaln` runs from `bb` to `vss` instead of `out` | not caught: `model_agreement` reads 2.52 degrees at tt, 1.88 at ss_hot and 0.18 at ff_cold, but the model refuses the slipped stage's 8.4 GHz run at ss_cold as not settled; listed in `signoff/pending` |
| `stepup_cap_short_l.patch` | The driver's step-up capacitors have l=1.75u instead of 12.75u | not caught: the slipped stage does not settle in the model's runs at any corner, so `model_agreement` has no value; listed in `signoff/pending` |
| `vbx_copy_m2.patch` | The `vbx` copy device has m=2 instead of m=20 | not caught: the model refuses the block runs at tt, ss_hot and ss_cold as not settled, so `evm` has no value there, and ff_cold gives -44.8 dB; listed in `signoff/pending` |

signoff counts a fault as caught only when its row fails with a value at the corners where it
runs, so a slipped stage that the model refuses as not settled at one corner is not caught,
however far it misses elsewhere. No planted circuit fault that moves a model figure is caught
on this stage, and that stays open in `signoff/pending` (figures from `signoff run
signoff/swale.toml --only faults` on commit 6d1c001).

## Not built yet

The two-bit trim is not built. Every row that misses is listed with its figure in
`signoff/pending`.
