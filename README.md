# SNEL

SNEL is an output-capacitor-less low-dropout regulator, a hard macro on IHP SG13G2 for the analog front end of a sensor or imaging chip. It delivers 1.2 V at 0.1 to 5 mA from a 2.2 to 3.6 V input, with 50 pF of cap_cmim as its only output capacitance. A PMOS pass device is driven through a PMOS source follower, which moves the pass gate pole to tens of megahertz. A Miller capacitor from the output back to the error-amplifier output sets the dominant pole and splits the output pole away from it, so the loop stays stable down to 0.1 mA. Every device is an sg13_hv MOS or a kit passive. The 0.6 V reference comes from outside the macro.

```
 vin ──┬────────────────┬────────────────┬─────────────────┐
       │                │                │                 │
  ┌────┴──────┐   ┌─────┴──────┐   ┌─────┴──────┐   ┌──────┴────┐
  │ snel_bias │vbp│  snel_ota  │ea │ snel_buffer│gate│ snel_pass │drain
  │ β-mult.   ├──►│ current-   ├──►│ PMOS       ├───►│ PMOS      ├──┬──── vout
  │ +start-up │   │ mirror OTA │   │ follower   │    │ 2.5 mm    │  │
  │ +ready    ├──►│ +ea hold   │ ┌►│ +gate hold │    └───────────┘  │
  └─────┬─────┘   └─┬──────┬───┘ │ └────────────┘                   │
        └─ ready ───┼──────┼─────┘      ea ◄──── Cc 3 pF ───────────┤
                    │+     │-                                 Cout ═╡ 50 pF
                   fb     vref                                      │
                    └─── snel_divider (rppd 1:1, Cff 0.5 pF) ◄───── vsense
```

The core (bias, OTA, buffer, Cc and divider) is `snel_core`, which is drawn and simulated from its extraction. The pass device and the output capacitor sit beside it in the top cell `snel` and stay schematic, with junction areas and estimated wire loads. You tie vsense to vout at the load, which gives the regulator a Kelvin sense.

Until the bias carries current, ea and the pass gate are held at vin, so the output cannot follow a fast input ramp before the loop runs. The node ready drives both holds. It is pulled low from vin near 1 V and released by a copy of the bias current.

## Results

Every figure below is from `signoff run signoff/snel.toml`, the run that CI makes, with snel_core simulated from Magic's extraction of the drawn core (the values table names it "configured") and the pass device and Cout from their hand-written netlists. The tt column is the typical corner at 3.3 V and 27 C unless the row sets the supply. The worst column covers tt, ss_cold (ss, 2.2 V, -40 C, slow passives), ff_hot (ff, 3.6 V, 125 C, fast passives) and the project's own fs_hot and sf_hot (3.6 V, 125 C, typical passives), each with the supplies, temperatures and loads that its row names.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| vout_tt, output error over 0.1 to 5 mA | at most 2 % | 0.035 % | | met |
| vout, over supply and temperature | at most 2 % | 0.110 % (-40 C, 2.2 V) | 0.144 %, ss_cold, -40 C, 2.2 V | met |
| vout_mismatch, 20 samples | at most 2 % | | 0.639 %, tt, 125 C, 2.2 V, sample 18 | met |
| phase_margin at 0.1 / 1 / 5 mA | at least 45 deg | 65.9 / 80.8 / 83.2 deg | 58.2 deg, ff_hot, 0.1 mA | met |
| step_undershoot | at most 200 mV | 52.5 mV | 70.9 mV, fs_hot | met |
| step_overshoot | at most 200 mV | 57.0 mV | 75.1 mV, fs_hot | met |
| step_settle_up | at most 5 us | 0.65 us | 0.97 us, fs_hot | met |
| step_settle_down | at most 5 us | 1.10 us | 1.12 us, fs_hot | met |
| psrr_10k at 5 mA | at least 40 dB | 47.7 dB | 45.0 dB, ss_cold | met |
| psrr_1m at 5 mA (stretch) | at least 20 dB | 8.4 dB | 7.2 dB, ss_cold | missed, listed |
| startup_time | at most 50 us | 7.9 us (2.2 V, 0.1 mA) | 10.0 us, fs_hot, 3.6 V, 0.1 mA | met |
| startup_bias | at least 1 uA | 4.9 uA (2.2 V) | 3.9 uA, ss_cold, 2.2 V | met |
| startup_peak (own row) | at most 1.32 V | 1.239 V (-40 C, 3.6 V, 0.1 mA) | 1.247 V, ff_hot, -40 C, 3.6 V, 0.1 mA | met |
| iq, no load | at most 200 uA | 151 uA | (tt only) | met |
| model_pm | at most 5 deg | | | not built, listed |
| noise, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | 35.9 uVrms | 43.8 uVrms, fs_hot, 0.1 mA | met |

The loop bench also prints the phase margin with the load sink off (pm_noload_deg), which no row judges: 22.7 deg at tt and 14.3 deg at ff_hot, so keep at least 0.1 mA of load. The quiescent current is specified at tt alone, and it reaches 200.5 uA at ff, 3.6 V and 125 C (make corners). startup_bias reads the branch current as the voltage on the reference rppd over its drawn 10736 Ohm, so it reads about 9 % high at ss_cold and 8 % low at ff_hot, where the resistor moves with its corner. At 2.2 V, and mostly at -40 C, ngspice finds the operating point of some runs of the extracted core only through its transient fallback, which signoff notes. The output error, loop gain and bias current of those runs show the regulator in its running state. In the 200-sample mismatch runs at -40 C and 2.2 V, 3 of 200 loop runs and 3 of 200 PSRR runs find no operating point at all. They are listed in doc/mismatch.md and in signoff/pending, and doc/bench-failures.rst tells what was tried.

Sweeps outside CI, each recorded with the command that made it and on the extracted core where the regulator is simulated:

| Record | Made by | What it covers |
|---|---|---|
| [doc/crossings.rst](doc/crossings.rst) | `make crossings` | ss at 125 C with 2.2 and 3.6 V, ff at -40 C with 2.2 and 3.6 V, ff at 125 C with 2.2 V, and passives against transistors, on the bias, OTA and buffer benches and the loop, PSRR, step and start-up of the regulator |
| [doc/corners.md](doc/corners.md) | `make corners` | every row over ss, tt and ff, 2.2, 3.3 and 3.6 V, -40, 27 and 125 C |
| [doc/mismatch.md](doc/mismatch.md) | `make mc` | 200 samples of output error, phase margin at 0.1 mA and PSRR at 10 kHz, at tt with 3.3 V and 27 C and at the supply and temperature extremes. Every sample that gave a value met its limit (worst output error 0.919 %, phase margin 61.9 deg, PSRR 46.3 dB). At -40 C and 2.2 V, 3 loop runs and 3 PSRR runs found no operating point and are listed as failures |

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Loop gain at ff_hot](doc/plots/loop_gain_ff_hot.png)

![PSRR at 5 mA](doc/plots/psrr_5ma.png)

![Load step at tt](doc/plots/load_step_tt.png)

![Start-up at tt](doc/plots/startup_tt.png)

![Output error over load at tt](doc/plots/vout_error_tt.png)

The plots come from `make plots`, which reruns the loop bench at tt and ff_hot, the PSRR bench at tt and ss_cold, and the step, start-up and DC benches at tt, all on the extracted core. `make datasheet` writes doc/datasheet.md from the last `make signoff` runs and the model's figures in doc/model.csv.

## Drawn core

snel_core is drawn by `layout/core.py` with klayout.db and the kit's PCells, 217.2 x 108.7 um (23,601 um2, from `signoff run signoff/core.toml`). The pass device and the 50 pF Cout, about 33,300 um2 of cap_cmim, stay outside it. Each group is a module of its own, placed and joined on Metal3 and Metal4 by core.py.

| Group | Module | Arrangement |
|---|---|---|
| OTA | layout/ota.py | input pair interdigitated ABBA ABBA with end dummies in its own n-well on the common source; NMOS mirrors common-centroid ABCD DCBA with end dummies in one p-tap ring; PMOS output mirror AB BA, with the skew of xsource read from cells/snel_ota.sp |
| bias | layout/bias.py | 1:4 pair as W W U W W in two rows, each device split between them, end dummies, p-tap ring; start-up and hold stacks in 0.3/10 um segments |
| buffer, Cc, divider | layout/buffer.py | follower in its own n-well on its source; divider units in the order D T B T B B B T T T B T B D, so both halves share one centroid, with Cff under the fb tap; Cc with its Metal5 plate on vout |

`signoff run signoff/core.toml` checks DRC, LVS and extraction of the core and holds three rows of its own: the output error with the extracted core in the regulator, and two kit rules that `layout/rules.py` measures on the GDS (the largest distance from N+ Activ outside an n-well to a substrate tie, 11.8 um against 20 um, and the least slack beside wide lines of Metal1 to Metal5 and TopMetal2, 0.10 um). Its layout fault packs two Metal3 tracks 0.22 um apart and is caught by the wide-line row. The last CI run ended SIGNOFF PASS on this configuration.

![Drawn core](doc/plots/core_layout.png)

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout with its Python module, Magic, Netgen and the sign-off command `signoff`, which the machine image provides, plus Python 3 with pip. Then these two commands set up the Python packages and run the regulator at tt, and run every test that CI runs:

```
python3 -m pip install -r requirements.txt && make typ
make test
```

`make typ` draws the core and runs the DC sweep, loop gain, PSRR, load step and start-up of the whole regulator at tt, 3.3 V and 27 C through `signoff sim`, with the core extracted. `make test` runs the unit tests of the measurement and layout-rule code, draws the core, and then runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs what it needs and calls `make test`. No GDS is committed, so every target that simulates draws the core first.

| Target | What it does |
|---|---|
| `make gds` | draws build/gds/snel_core.gds from layout/core.py |
| `make layout` | draws the core and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's rows and its layout fault) |
| `make crossings`, `make corners`, `make mc` | the sweeps above, which rewrite their records in doc/ (about 1, 5 and 40 minutes on 8 cores) |
| `make plots` | the plots in doc/plots/, from fresh runs of the benches and the GDS |
| `make datasheet` | doc/datasheet.md, from the last `make signoff` runs and doc/model.csv |

`signoff` is the project's sign-off tool, and the project writes none of the checks that it makes. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one list of open items, which also names every part of the specification that is not built yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | input, 2.2 to 3.6 V |
| vref | input | 0.6 V reference, 10 kOhm source |
| vout | output | 1.2 V, 0.1 to 5 mA |
| vsense | input | divider top, tied to vout at the load |
| gnd | supply | ground and substrate |

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the core and top cells |
| benches/ | ngspice decks, one per row group (dc, loop, step, psrr, startup, iq, noise), the shared fixture, and the block benches (bias, ota, buffer, loop_fb) |
| layout/ | the drawing of the core (core.py with one module per group, parts.py), the rule measurements (rules.py) and the layout picture |
| signoff/ | the configurations of the regulator (snel.toml) and the drawn core (core.toml), the copy of the locked limits, and pending |
| sweeps/ | the configurations of the crossings, corners and mismatch sweeps, which add corners and rows to snel.toml |
| snel/ | measurement, sweep, plotting and datasheet code in Python |
| tests/ | unit tests, their test inputs in tests/cases/, and the patches of the planted faults in tests/faults/ |
| doc/ | the design review table, design failure notes, sweep records and plots |

The block benches are not judged by any row. Run them with `signoff sim signoff/snel.toml bias ota buffer --corner tt,ss_cold,ff_hot`.
