# swale

swale is the power amplifier of a polar transmitter for an X-band OFDM radio on IHP
SG13G2. The phase path arrives as a constant-envelope 8.4 GHz carrier on a differential
input, and the amplitude path is the envelope supply `env`, which feeds the switching
stage through the centre tap of its load network, so the output amplitude follows `env`
from 0 to 0.9 V. The stage is an injection-locked class-E quad: a cross-coupled hv pair
with rsil source degeneration oscillates on its own, and an hv injection pair, switched by
an lv class-AB driver, locks it to the input. The quad is drawn, and every row that names
the extracted core simulates it.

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

Figures by corner with the extracted quad, 0.9 V envelope and 0 dBm available input at 8.4 GHz
unless a line says otherwise. They come from `signoff sim` of every bench at the four corners
on commit 17a1086, whose circuits are the ones here, and agree with the rows of
`build/signoff/swale/spec/table.md` in the CI run (`.ci/run` on a clean clone with an empty
HOME). The `model` rows come from the model bench in the CI run of commit ed1a836. The bias,
driver and load are schematics with estimated wire loads, which is why that table calls its
rows "on the schematic"; the quad in them is the extracted one, and the analog configuration's
output-power row (`build/signoff/quad/spec/table.md`) reads "layout".

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power (dBm) | `pout` | 8.77 | 7.14 | 9.10 | 9.72 |
| Output power after power-up (dBm) | `func` | 8.61 | 6.70 | 8.92 | 9.69 |
| PAE (%) | `pout` | 15.7 | 13.1 | 19.4 | 16.8 |
| Envelope DC power, 1 ohm included (mW) | `pout` | 34.1 | 26.7 | 32.0 | 39.3 |
| Driver rail DC power, driver and bias (mW) | `pout` | 7.56 | 5.17 | 4.77 | 10.43 |
| Driver DC power (mW) | `driver` | 5.97 | 4.13 | 3.89 | 8.34 |
| Bias DC power (mW) | `startup` | 1.59 | 1.04 | 0.89 | 2.10 |
| Quad drain efficiency (%) | `pout` | 38.1 | 33.0 | 43.7 | 42.3 |
| Load network loss, drains to `out` (dB) | `pout` | 2.12 | 2.12 | 2.12 | 2.19 |
| Loop gain of the cross-coupled pair at 8.4 GHz | `loopgain` | 1.35 | 1.01 | 1.52 | 1.68 |
| Free-running frequency with no input (GHz) | `osc` | 8.00 | still growing at 30 ns, near 8.1 | 8.18 | 7.90 |
| Output with no input (dBm) | `osc` | 6.4 | none settled | 7.4 | 8.0 |
| Lock range f_L at 0.9 V and 0.4 V (GHz) | `detune` | 1.20, 1.85 | 1.21, 1.77 | not settled | 1.30, 2.02 |
| Detuning term (degrees) | `detune` | -0.73 | -4.03 | not settled | 0.93 |
| AM/PM spread, 0.4 to 0.9 V (degrees) | `ampm` | 6.2 | 12.9 | 9.8 | 3.5 |
| Feedthrough at 0 V against 0.9 V (dB) | `ampm` | -29.2 | -28.4 | -32.5 | -30.5 |
| Phase drift at 8.2 and 8.6 GHz (degrees) | `lock` | 0.46, 0.10 | 0.45, 0.27 | 1.01, 0.95 | 0.17, 0.09 |
| Largest quad terminal pair (V) | `pout` | 1.63 | 1.64 | 1.63 | 1.72 |
| Largest lv terminal pair (V) | `driver` | 1.17 | 1.07 | 1.08 | 1.30 |
| Injection-gate swing and low point (V) | `driver` | 0.66, 0.27 | 0.65, 0.31 | 0.72, 0.17 | 0.67, 0.17 |
| Drain voltage at injection turn-on, share of peak | `pout` | 0.999 | 1.000 | 0.989 | 0.979 |
| Slowest bias node after an envelope step (ns) | `ampm` | 6.9 | 8.5 | 7.3 | 5.7 |
| EVM after the correction table (dB) | `model` | -41.3 | -38.6 | -33.2 | -44.6 |
| Model AM/PM against the transistors, 0.4 to 0.9 V (degrees) | `model` | 0.12 | 0.14 | 0.06 | 0.05 |
| Adler's f_L at 0.9 V, referred to the gate voltage (GHz) | `model` | 2.09 | 1.91 | 1.71 | 2.28 |

The rows met at every corner are the quad stress (1.72 V against 3.3 V), DC power at tt
(41.6 mW against 55 mW), bias start-up (33 uA at the least), AM/PM at tt with its eight
mismatch samples (4.7 to 9.7 degrees), EVM (-33.2 dB at ss_cold against -25 dB), the model's
agreement with the transistors (0.14 degree against 2), and the project's own rows on driver
power, gate low point, lv stress, the 3.1 V quad budget, feedthrough and a single mode. The
specification's rows missed are output power, PAE and AM/PM at ss_hot, self-oscillation at
ss_hot, and lock at ss_cold (1.007 degrees at 8.2 GHz).

The datasheet, `doc/datasheet.rst`, is the user guide. It opens with the EVM budget, which
the model splits into its terms at every corner, and gives the ports, the operating
conditions and the main curves.

Every open item, with its reason, is in `signoff/pending`, which `make test` prints. Only
`SIGNOFF PASS` is signed off. Until then the last line of a run is `SIGNOFF OPEN`
(everything that fails is on the open list) or `SIGNOFF FAIL`.

The stage trades AM/PM against output power and efficiency through one setting, the
free-running frequency. With no input it falls by about 240 MHz from a 0.9 V to a 0.4 V
envelope, while the lock range grows about 1.5 times, so the locking angle holds still only
when the oscillator sits below the input. The feed coil puts it there, about 400 MHz below
8.4 GHz at tt, at the cost of the injection switch turning on late in the drain swing.
`doc/failures.rst` records the trade and the balance that was tried the other way.

### Schematic against extracted

The extracted quad carries about 120 fF of wiring on each drain, which the schematic of a
drawn block no longer estimates. The load is tuned for the extracted quad, so the schematic
stage free-runs about 550 MHz higher. There it meets output power, PAE and self-oscillation at
every corner, and loses its AM/PM flatness. `signoff sim ... --schematic` of the same benches
on the same commit gives:

| Figure | Schematic, tt | Extracted, tt | Schematic, ss_hot | Extracted, ss_hot |
|---|---|---|---|---|
| Output power (dBm) | 9.69 | 8.77 | 8.43 | 7.14 |
| Output power after power-up (dBm) | 9.62 | 8.61 | 8.05 | 6.70 |
| PAE (%) | 20.3 | 15.7 | 18.2 | 13.1 |
| AM/PM spread (degrees) | 31.8 | 6.2 | 43.3 | 12.9 |
| Free-running frequency (GHz) | 8.55 | 8.00 | 8.70 | none settled |
| Loop gain at 8.4 GHz | 1.58 | 1.35 | 1.09 | 1.01 |
| Injection-gate swing (V) | 0.89 | 0.66 | | 0.65 |
| Detuning term (degrees) | -10.5 | -0.73 | | -4.03 |

At ss_cold and ff_cold the schematic gives 9.85 and 10.36 dBm, 23.3 and 20.5 % PAE, and 37.0
and 22.8 degrees of AM/PM, and its gate low point at ff_cold is -0.09 V.

### Mismatch, crossings, settling and the degeneration

| Run | What it shows | Result |
|---|---|---|
| `ampm_mismatch` at tt, 8 samples (CI) | AM/PM with mismatch | 4.7 to 9.7 degrees, met |
| `make mismatch-hot`, 8 samples at ss_hot | AM/PM with mismatch | 11.8 to 16.0 degrees, all above 10 |
| `make kick` (`doc/kick.csv`) | The CI kick and one a hundred times larger | the same output and frequency at tt, ss_cold and ff_cold (6.45, 7.37 and 8.02 dBm); no settled oscillation at ss_hot from either |
| `make crossings` (`doc/crossings.csv`) | Each block's shortest bench at the four crossings | every block works; the fast, hot, low-supply crossing gives 7.46 dBm and 11.9 % PAE, and high-capacitance passives 14.8 % PAE |
| `make settle` (`doc/settling.csv`) | Every `ampm` hold and the `pout` run doubled | the largest phase move is 0.20 degree at tt and ff_cold and 0.30 at ss_hot, but 0.55 at ss_cold, where `vbn` creeps by 3.6 mV over the run; output power moves by at most 0.007 dB |
| `make rsil-sweep` (`doc/rsil_sweep.csv`, `doc/rsil_sweep.png`) | AM/PM, output and PAE against rsil | more degeneration, more AM/PM |
| `make model-checks` (`doc/model_checks.csv`) | The `model` bench with every hold doubled, and with its 8.4 GHz run down to 0 V | the model's curve moves by at most 0.29 degree (ss_cold), the EVM by 0.4 to 0.9 dB, worse with longer holds because the bias tail has a slower part; the model's AM/PM agrees with the transistors within 0.39 degree from 0 to 0.4 V |

The rsil sweep was run on the extracted quad at tt and ss_hot, each value drawn and
extracted:

| rsil (ohm) | AM/PM at tt (deg) | Pout at tt (dBm) | PAE at tt (%) | AM/PM at ss_hot (deg) | Pout at ss_hot (dBm) | PAE at ss_hot (%) |
|---|---|---|---|---|---|---|
| 0.62 | 6.16 | 8.77 | 15.7 | 12.87 | 7.14 | 13.1 |
| 1.99 | 8.19 | 8.59 | 15.3 | 15.66 | 6.91 | 12.6 |
| 3.98 | 10.61 | 8.38 | 14.9 | 18.81 | 6.63 | 12.0 |

The degeneration does not flatten AM/PM in this stage. It lowers the cross-coupled pair's
gm, and with less margin over the tank loss the pair's capacitance sets the free-running
frequency at low envelope. The rsil is kept at 0.62 ohm, the least harm of the three and the
least that the drawn resistor holds.

![AM/PM, output power and PAE against rsil](doc/rsil_sweep.png)

### CPU time

ngspice analysis time of one run at tt with the extracted quad, one thread each.

| Bench | Seconds | Budget of the plan |
|---|---|---|
| `pout` | 3.7 | 60 |
| `driver` | 3.6 | |
| `lock` (one input frequency) | 3.5 | 60 |
| `osc` | 10.6 | 60 |
| `loopgain` | 0.1 | |
| `ampm` | 36.1 | 120 |
| `detune` | 26.7 | |
| `func` | 10.0 | 120 |
| `startup` | under 1 | |
| `model` (three runs) | 285 to 287 in CI of ed1a836, 301 to 309 in CI of 2c8a0c4, 162 at ss_cold beside one other run (`signoff sim`, 1def639) | 240 |

The `model` row is the bench's three runs together, at every corner, and is open as
`model-cpu` in `signoff/pending`.

The whole of CI (`.ci/run` on a clean clone of commit ed1a836 with an empty HOME) took 486 s
of wall time on 8 cores, including the eight mismatch samples of `ampm`, the `model` bench at
four corners, the five planted faults (three of them run the `model` bench at every corner),
the layout's DRC and LVS and the extraction. It exited 0 and ended `SIGNOFF OPEN` for both
configurations.

## Using it

You need ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, KLayout with its Python module,
Magic and Netgen, Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's
sign-off tool. `signoff` judges every row of the specification at every corner, runs DRC and
LVS on the drawn quad, and prints its verdict as its last line.

`.ci/run` installs what CI needs, builds a virtual environment in `build/venv` with the
packages of `requirements.txt`, and runs `make test`. To run the tests yourself, run
`.ci/run`, or put `build/venv/bin` first on your `PATH` after one run of it and call
`make test`.

| Command | What it does |
|---|---|
| `make` | Draws and extracts the quad, then runs every bench at tt |
| `make test` | What CI runs: the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `make extract`, `make png` | The quad's GDS, its extraction with the fingers merged into units, its picture |
| `make crossings`, `make settle`, `make model-checks`, `make kick`, `make rsil-sweep`, `make mismatch-hot` | Design runs outside CI, recorded in `doc/` |
| `make plots` | The datasheet's plots, from the `model` bench records of the last `signoff run signoff/swale.toml` |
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
| Bias | `circuit/swale_bias.spice` | 4:1 lv beta multiplier with a 2.45 kohm rppd and a start-up branch, at 50 uA at tt. `vbn` from four 2 um lv units, `vbq` (0.99 V at tt) from one injection unit at 300 uA, `vbx` (0.95 V at tt) from four cross-coupled units at 1 mA, so that the gates recover quickly after an envelope step. |
| Driver | `circuit/swale_driver.spice` | Class-AB push-pull lv stage on each leg (58 um nmos, 164 um pmos) with a resonant input match, cross-neutralised lv gates, and a 244 fF tapped-capacitor step-up onto the injection gates with one 0.47 nH gate coil a side. |
| Quad | `circuit/swale_quad.spice`, `layout/swale_quad.py` | Injection pair of 300 um a side and cross-coupled pair of 350 um a side, each built from 10 um, four-finger hv units; 0.62 ohm rsil degeneration; 2.2 pF gate coupling with 500 ohm bias resistors; 150 fF from each injection gate to the opposite drain; 1 pF on `vbx` and 5 pF on `env`. Drawn as two common-centroid arrays with dummies. |
| Load | `circuit/swale_load.spice` | 0.37 nH feed coils to `env`, 0.5 nH series arms and a lattice balun with 65 ohm arms to 50 ohm. |
| Top | `circuit/swale_pa.spice` | Connects the four blocks. Not a listed cell. |
| Coil | `circuit/coil.spice` | The lumped coil with a Q of 10 at 8.4 GHz. Each block with coils includes it, because signoff wants every block netlist to define what it instantiates. |

![Layout of the quad](doc/swale_quad.png)

The quad is 85.6 um by 336 um. Each drain carries 122 fF of wiring, and the two sides agree
within 0.4 fF. Magic extracts every finger as its own device, which makes the stage
34 times slower to simulate, so `layout/merge_fingers.py` folds the fingers back into the
schematic's units with their extracted junction areas and keeps every extracted capacitor.
signoff checks that this netlist matches the layout. The merged units carry the kit's gate
resistance for a four-finger instance, so the merged quad is the pessimistic of the two.

The benches are in `bench/`, each an ngspice deck with a post script, and probe nets by
name. The post scripts take every figure over whole settled cycles with `swale.phase` and
refuse a record that has not settled. `doc/design_review.rst` holds the review findings and
their tests, and `doc/failures.rst` the design failures met so far.

The Python model is in `swale/model.py`, with the OFDM record and EVM in `swale/ofdm.py`. The
`model` bench (`bench/model.py` with the deck `bench/model.sp`) runs the whole stage locked at
8.3, 8.4 and 8.5 GHz through the netlists that signoff gives it, and `doc/datasheet.rst`
describes how the model is built and what it prints.

`tests/faults/` holds the planted faults:

| Patch | Slip | Caught by |
|---|---|---|
| `startup_pullup_off.patch` | The start-up pull-up has its gate on `vdd` | `bias_startup` |
| `stepup_cap_short_l.patch` | The driver's step-up capacitors have l=1.75u instead of 12.75u | not caught: `model_agreement` fails with 4.64 degrees at tt and 3.16 at ss_hot, but the model refuses the runs at ss_cold and ff_cold; listed in `signoff/pending` |
| `vbx_copy_m2.patch` | The `vbx` copy device has m=2 instead of m=20 | not caught, listed in `signoff/pending` |
| `balun_cap_to_ground.patch` | The lattice balun's capacitor `xcbaln` runs from `bb` to `vss` instead of `out` | `model_agreement`: 2.67 degrees at ss_cold and 2.25 at ff_cold |
| `rsil_pad_vias_missing.patch` | The rsil pads' vias are left out of the layout | LVS in `signoff/quad.toml` |

With the balun capacitor on ground, only the arm from `ba` reaches the output, the output at a
0.9 V envelope falls to about half, and the locking angles at 8.3 and 8.5 GHz pass 90 degrees
at the upper envelope levels, where Adler's equation has no solution. The model's 8.4 GHz AM/PM
then misses the transistor run by 1.35 degrees at tt, 0.70 at ss_hot, 2.67 at ss_cold and 2.25
at ff_cold (`signoff sim` of the `model` bench with the extracted quad, on a copy of commit
1def639 with the patch applied). With every hold doubled the two misses move to 2.64 and 2.26
degrees, and the slipped stage is settled at every corner, so the row fails with a value and
the fault is caught.

With the step-up capacitors at a seventh of their size the injection gates swing much less,
and the driver's phase bends with frequency in a way that changes with the envelope, so the
AM/PM predicted from the runs at 8.3 and 8.5 GHz misses the 8.4 GHz run. At ss_cold and
ff_cold the slipped stage does not settle within the model's holds, the row has no value there,
and the fault does not count as caught. With the `vbx` slip
the model refuses every corner's block runs as not settled, which gives the `evm` row no value,
and signoff counts a fault as caught only when its row fails with a value.

More than fifty slips in the bias, driver, load and quad were tried, each a `signoff sim` of
the `model` bench with the extracted quad. None moved the EVM past -25 dB (the worst gave
-32.3 dB), because static errors are absorbed by the correction table and a bias tail slow
enough to matter fails the settling check first. For the agreement row, slips that leave the
injection strong keep the model within 1.4 degrees at tt (copies of 0bb6afa and 1def639): the
gate coils at 0.74 nH, the driver's neutralisation on the wrong drain, the balun coils at 1.14
nH, the injection-gate bias at ten times its current, the `vbx` replica ten times wider or at
ten times its current, and the quad's neutralisation at a tenth. Slips that weaken the
injection enough to pass 2 degrees are refused as not settled at ss_cold, because a weaker lock
turns the same bias tail into a larger phase move.

## Not built yet

The two-bit trim is not built. The detuning term stays within 1 degree at tt and ff_cold and
reaches -4.03 degrees at ss_hot, and the AM/PM left at ss_hot comes from the gate phase rather
than the detuning. The `detuning` row that it would serve is open in `signoff/pending`.
