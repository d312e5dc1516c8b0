# swale

swale is the power amplifier of a polar transmitter for an X-band OFDM radio on IHP
SG13G2. The phase path arrives as a constant-envelope 8.4 GHz carrier on a differential
input, and the amplitude path is the envelope supply `env`, which feeds the switching
stage through the centre tap of its load network. The stage is an injection-locked
class-E quad: a cross-coupled hv pair with rsil source degeneration oscillates on its
own, and an hv injection pair, driven by an lv driver, locks it to the input. The output
amplitude follows `env` from 0 to 0.9 V.

```
 vdd 1.2 V ──┬───────────────────────┐             env 0..0.9 V (1 ohm source)
             │                       │                   │
        ┌────┴────┐  vbn, vbq   ┌────┴─────┐        ┌────┴──────┐
        │  bias   ├────────────►│  driver  │  gp,gn │   quad    │ dp,dn ┌──────────┐
        │         ├──── vbx ───►│  (lv)    ├───────►│   (hv)    ├──────►│   load   ├──► out 50 ohm
        └─────────┘   inp,inn ─►└──────────┘        │ rsil, cmim│◄──────┤ network  │
                     (50 ohm a leg)                 └───────────┘  env  └──────────┘
```

## Results

Schematic figures at the typical corner (tt, 1.2 V, 27 C), 0.9 V envelope, 0 dBm
available input at 8.4 GHz, from `build/signoff/swale/spec/table.md` of the CI run
(`.ci/run` on a clean clone, empty HOME) of commit 78fa35f, whose circuits and benches
are the ones here. No layout is drawn yet, so nothing here comes from an extracted
netlist.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Whole circuit powers up, locks and delivers, typical corner | at least 8 dBm | 9.28 dBm | | met |
| Whole circuit powers up, locks and delivers, every corner | at least 8 dBm | 9.28 dBm | 7.68 dBm at ss_hot | missed at ss_hot |
| Output power | at least 8 dBm | 9.14 dBm | 7.47 dBm at ss_hot | missed at ss_hot |
| Largest quad terminal-pair voltage | at most 3.3 V | 1.84 V | 2.03 V at ff_cold | met |
| PAE | at least 15 % | 16.5 % | 14.3 % at ss_hot | missed at ss_hot |
| PAE, stretch | at least 22 % | 16.5 % | | missed |
| DC power, typical corner | at most 55 mW | 43.6 mW | | met |
| Phase drift over the last 20 cycles, 8.2 and 8.6 GHz | at most 1 degree | 0.37 degree | 0.91 degree at ff_cold, 8.6 GHz | met |
| Phase drift, 8.0 and 8.8 GHz, stretch | at most 1 degree | 0.47 degree | 0.72 degree at ff_cold, 8.8 GHz | met |
| AM/PM spread, 0.4 to 0.9 V | at most 10 degrees | 6.4 degrees | 11.1 degrees at ss_hot | missed at ss_hot |
| AM/PM spread, 8 mismatch samples | at most 10 degrees | 6.1 to 6.9 degrees | | met |
| Bias reference current after a 10 ns and a 10 us ramp | at least 10 uA | 63.1 uA | 38.8 uA at ss_cold | met |
| Output power with no input | at least 0 dBm | 4.0 dBm | no oscillation at ss_hot | missed at ss_hot |
| EVM, model | at most -25 dB | | | model not built |
| Model AM/PM agreement | at most 2 degrees | | | model not built |

Only `SIGNOFF PASS` is signed off. Until then the last line of a run is `SIGNOFF OPEN`
(everything that fails is on the open list) or `SIGNOFF FAIL`. The open items, with their
reasons, are in `signoff/pending`, which `make test` prints.

### Further figures

Each comes from the schematic at tt unless it names a corner.

| Figure | Value | Run |
|---|---|---|
| Envelope DC power (source, 1 ohm included) | 22.9 mW | `pout` |
| Driver rail DC power, driver and bias | 20.7 mW | `pout` |
| Driver DC power alone | 20.3 mW | `make driver-check` |
| Bias DC power | 0.35 mW | `startup` |
| Drain power into the load network | 13.2 mW | `pout` |
| Quad drain efficiency (drain power over quad DC) | 60.5 % | `pout` |
| Load network loss, drains to `out` | 2.08 dB | `pout` |
| Injection-gate swing and low point | 0.93 V, -0.13 V | `make driver-check` |
| Injection-gate swing at ss_hot | 0.76 V | `make driver-check` |
| Largest lv terminal pair at ff_cold | 1.23 V | `make driver-check` |
| Free-running frequency and power | 7.78 GHz, 4.0 dBm | `osc` |
| Free-running at ss_cold | 7.96 GHz, 3.9 dBm | `osc` |
| Free-running at ss_hot | no oscillation | `osc` |
| Free-running at ff_cold | 6.31 GHz, 9.0 dBm (a lower mode) | `osc` |

The driver figures come from `make driver-check` and the bias power from `startup`, run
by hand on the same circuits.

### CPU time

ngspice analysis time of one run at tt, from the `rusage` line of each run log in the
same CI run. Every bench runs on one thread.

| Bench | Seconds | Plan's budget |
|---|---|---|
| `func` | 54 | 120 |
| `pout` | 11 | 60 |
| `lock` (one input frequency) | 15 | 60 |
| `ampm` | 115 | 120 |
| `startup` | under 1 | |
| `osc` | 47 | 60 |

The whole `signoff run`, with 8 mismatch samples of `ampm`, took 296 s of wall time on
8 cores and about 35 core-minutes.

### Budgets of the plan that are missed

| Budget | Plan | Now (schematic, tt unless named) | Missed by |
|---|---|---|---|
| Driver DC power | at most 12 mW | 20.3 mW | 8.3 mW |
| Total DC power | at most 38 mW | 43.6 mW | 5.6 mW |
| PAE | at least 18 %, 16 % at ss_hot | 16.5 %, 14.3 % at ss_hot | 1.5 and 1.7 points |
| Output power at ss_hot | 8.3 dBm | 7.47 dBm | 0.8 dB |
| Load network loss | at most 2 dB | 2.08 dB | 0.08 dB |
| AM/PM spread | at most 6 degrees | 6.4 degrees | 0.4 degree |
| Injection-gate low point | at least 0 V | -0.13 V | 0.13 V |
| Free-running frequency | within 100 MHz of 8.4 GHz at every corner | 7.78 GHz | 520 MHz at tt; none at ss_hot |

The free-running frequency sits low on purpose. With no input the injection gates rest
at `vbq` and load the drains more than when they switch, and the feed coil that gives the
flattest locked AM/PM leaves the idle quad at 7.8 GHz. The quad's drain efficiency (60.5 %)
and the envelope power (22.9 mW) are within their budgets.

## Using it

You need ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy and
pytest, and `signoff`, the project's sign-off tool. `signoff` judges every row of the
specification at every corner and prints its verdict as its last line.

| Command | What it does |
|---|---|
| `make` | Runs every bench at tt on the schematic and prints the results table |
| `make test` | What CI runs: the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make driver-check` | Driver design bench: lv stress at ff_cold, injection-gate swing at ss_hot, driver power |
| `signoff sim signoff/swale.toml pout --corner tt` | One bench at one corner, while designing |

`.ci/run` installs what CI needs and runs `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | 8.4 GHz differential input, 50 ohm a leg, 0 dBm available in total |
| `out` | out | Output into 50 ohm |
| `env` | supply | Envelope, 0 to 0.9 V |
| `vdd` | supply | Driver rail, 1.2 V within 10 % |
| `vss` | ground | |

## Design

| Block | File | Contents |
|---|---|---|
| Bias | `circuit/swale_bias.spice` | 4:1 lv beta multiplier with a 2 kohm rppd and a start-up branch. `vbn` is the gate of a 2 um lv unit at 50 uA. `vbq` (0.85 V) and `vbx` (0.92 V) come from diode-connected hv replicas. |
| Driver | `circuit/swale_driver.spice` | Push-pull lv stage on each leg (180 um nmos, 360 um pmos) with an L-match input, a tuned drain and a series-C, shunt-L step-up onto the injection gates. |
| Quad | `circuit/swale_quad.spice` | Injection pair of 300 um a side and cross-coupled pair of 250 um a side, each built from 10 um hv cells; 2 ohm rsil degeneration; 2.2 pF gate coupling with 1 kohm bias resistors; 10 pF on `vbx` and 5 pF on `env`. |
| Load | `circuit/swale_load.spice` | 0.66 nH feed coils to `env`, 0.8 nH series arms and a lattice balun with 65 ohm arms to 50 ohm. |
| Top | `circuit/swale_pa.spice` | Connects the four blocks. Not a listed cell. |
| Coil | `circuit/coil.spice` | The lumped coil with a Q of 10 at 8.4 GHz. |

The benches are in `bench/`, each an ngspice deck with a post script. The post scripts
take every figure over whole settled cycles with `swale.phase` and refuse a record that
has not settled. `doc/design_review.rst` holds the review findings and their tests, and
`doc/failures.rst` the design failures met so far.

Every hv RF device is a row of repeated 10 um, four-finger instances, because the kit's
hv model adds a fixed gate resistance to each instance. A single 90 um instance has a
third of the loop gain at 8.4 GHz. Junction areas are left to the kit, which computes
them from w and ng (a 10 um cell gets a drain area of 1.9 um2). Main nets carry estimated
wire loads (the kit's `cparasitic`), including the bottom plate of each coupling
capacitor.

## Not built yet

The Python model (`swale.model`) with its EVM and agreement rows, the drawn quad and its
analog configuration, the planted faults and the two-bit trim are not built. They are
listed in `signoff/pending`.
