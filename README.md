# SNEL

SNEL is an output-capacitor-less low-dropout regulator, a hard macro on IHP SG13G2 for the analog front end of a sensor or imaging chip. It delivers 1.2 V at 0.1 to 5 mA from a 2.2 to 3.6 V input, with 50 pF of cap_cmim as its only output capacitance. A PMOS pass device is driven through a PMOS source follower, which moves the pass gate pole to tens of megahertz. A Miller capacitor from the output back to the error-amplifier output sets the dominant pole and splits the output pole away from it, so the loop stays stable down to 0.1 mA. The follower's pull-up is a twin of the follower whose gate is filtered to a quiet copy of its bias. Above the filter's corner, 20.8 to 59.8 kHz over the corners in make model, the twin feeds the supply ripple forward into the pass gate, which then follows vin, so the rejection at 1 MHz no longer rests on the loop gain alone. Every device is an sg13_hv MOS or a kit passive. The 0.6 V reference comes from outside the macro.

```
 vin ──┬────────────────┬────────────────┬─────────────────┐
       │                │                │                 │
  ┌────┴──────┐   ┌─────┴──────┐   ┌─────┴──────┐   ┌──────┴────┐
  │ snel_bias │vbp│  snel_ota  │ea │ snel_buffer│gate│ snel_pass │drain
  │ β-mult.   ├──►│ current-   ├──►│ PMOS       ├───►│ PMOS      ├──┬──── vout
  │ +start-up │   │ mirror OTA │   │ follower   │    │ 2.5 mm    │  │
  │ +ready    ├──►│ +ea hold   │ ┌►│ +twin feed │    └───────────┘  │
  │           │   │            │ │ │  forward   │                   │
  │           │   │            │ │ │ +gate hold │                   │
  └─────┬─────┘   └─┬──────┬───┘ │ └────────────┘                   │
        └─ ready ───┼──────┼─────┘      ea ◄──── Cc 3 pF ───────────┤
                    │+     │-                                 Cout ═╡ 50 pF
                   fb     vref                                      │
                    └─── snel_divider (rppd 1:1, Cff 0.5 pF) ◄───── vsense
```

The core (bias, OTA, buffer, Cc and divider) is `snel_core`, which is drawn and simulated from its extraction. The pass device and the output capacitor sit beside it in the top cell `snel` and stay schematic, with junction areas and estimated wire loads. You tie vsense to vout at the load, which gives the regulator a Kelvin sense.

Until the bias carries current, ea and the pass gate are held at vin, so the output cannot follow a fast input ramp before the loop runs. The node ready drives both holds. It is pulled low from vin near 1 V and released by a copy of the bias current.

## Results

The table below is the results table of the datasheet, [doc/datasheet.md](doc/datasheet.md), which also gives the ports, the operating conditions, the area and the loop model's figures at every corner. `make test` (or `make signoff`), then `make model` and `make datasheet`, remake both from fresh runs. The model_pm and model_psrr rows compare the loop model with the extracted transistors, and signoff's own values table labels them schematic, because the model's block simulations use the schematic OTA, buffer and divider.

<!-- results: written by make datasheet from doc/datasheet.md -->
Every figure in this table is from `signoff run signoff/snel.toml`, which ended SIGNOFF PASS. The netlist column says which netlist gave the figure. An extracted figure simulates snel_core from the extraction of its drawn layout, with the pass device and the output capacitor from their hand-written netlists. The worst value, its place and the status are signoff's own, and the where column gives the corner and condition.

| Row | Description | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| vout_tt | regulation at typical alone: worst output error over 0.1 to 5 mA | at most 2 % | 0.03366 % | tt | extracted | met |
| vout | worst output error over 0.1 to 5 mA, every corner, supply and temperature | at most 2 % | 0.1424 % | ss_cold, 2.2 V, -40 C | extracted | met |
| vout_mismatch | worst output error over 0.1 to 5 mA in every mismatch sample, at the supply and temperature extremes | at most 2 % | 0.6152 % | tt, 2.2 V, 125 C, sample 20 | extracted | met |
| phase_margin | loop phase margin at 0.1, 1 and 5 mA | at least 45 deg | 57.89 deg | ff_hot, 0.1 mA | extracted | met |
| step_undershoot | dip of vout on the 0.1 to 5 mA load step with 1 us edges | at most 200 mV | 70.92 mV | fs_hot | extracted | met |
| step_overshoot | rise of vout on the 5 to 0.1 mA load step with 1 us edges | at most 200 mV | 74.43 mV | fs_hot | extracted | met |
| step_settle_up | time from the start of the 0.1 to 5 mA edge until vout stays within 12 mV of its settled level | at most 5 us | 0.9364 us | fs_hot | extracted | met |
| step_settle_down | time from the start of the 5 to 0.1 mA edge until vout stays within 12 mV of its settled level | at most 5 us | 1.122 us | fs_hot | extracted | met |
| psrr_10k | supply rejection at 10 kHz | at least 40 dB | 47.1 dB | ss_cold, 5 mA | extracted | met |
| psrr_1m | supply rejection at 1 MHz | at least 20 dB | 36.42 dB | ff_hot, 5 mA | extracted | met, stretch |
| startup_time | time from the start of a 10 us input ramp until vout stays within 2 % of 1.2 V | at most 50 us | 9.604 us | ss_cold, 2.2 V, 5 mA | extracted | met |
| startup_bias | reference branch current at the end of start-up: a fifth of its design value, decades above its zero-current state | at least 1 uA | 3.912 uA | ss_cold, 2.2 V, 5 mA | extracted | met |
| iq | input current with no load, taken from a settled transient | at most 200 uA | 159.2 uA | tt | extracted | met |
| model_pm | \|phase margin of the loop model - phase margin of the transistors\| | at most 5 deg | 0.6487 deg | ff_hot, 0.1 mA | model | met |
| noise | output noise from 10 Hz to 100 kHz | at most 80 uVrms | 43.68 uVrms | fs_hot, 0.1 mA | extracted | met, stretch |
| startup_peak | highest vout during and after the 10 us input ramp, for the thin-oxide loads on the 1.2 V rail | at most 1.32 V | 1.243 V | ff_hot, 3.6 V, -40 C, 0.1 mA | extracted | met |
| line_step_dev | largest distance of vout from its settled level after vin steps by 0.3 V and between 2.2 and 3.6 V in 1 us, up and down | at most 200 mV | 151.9 mV | ss_cold, 5 mA | extracted | met |
| line_step_settle | time from each vin edge until vout stays within 12 mV (1 % of 1.2 V) of its settled level | at most 10 us | 1.43 us | sf_hot, 5 mA | extracted | met |
| psrr_1m_feedforward | rejection of a 1 MHz ripple on vin, which the buffer's feed-forward sets | at least 30 dB | 36.42 dB | ff_hot, 5 mA | extracted | met |
| filter_noise | thermal noise density of one rhigh segment of the buffer's filter at 100 kHz over that of an ideal resistor of its value | 0.9 to 1.1  | 1 | tt | kit device | met |
| model_psrr | \|PSRR at 1 MHz of the loop model - PSRR at 1 MHz of the transistors\| | at most 3 dB | 1.091 dB | ss_cold, 0.1 mA | model | met |
<!-- end of results -->

The loop bench also prints the phase margin with the load sink off (pm_noload_deg), which no row judges: 22.4 deg at tt and 16.4 deg at ff_hot, so keep at least 0.1 mA of load. The quiescent current is specified at tt alone, and it reaches 219.7 uA at ff, 3.6 V and 125 C (make corners). startup_bias reads the branch current as the voltage on the reference rppd over its drawn 10736 Ohm, so it reads about 9 % high at ss_cold and 8 % low at ff_hot, where the resistor moves with its corner. No run of `signoff run` on either configuration needs ngspice's transient fallback to find its operating point. In make mc, 4 of 3030 runs still need it and one loop run at -40 C and 3.6 V finds no operating point; that run is listed in doc/mismatch.md and the open item in signoff/pending, and doc/bench-failures.rst tells what was tried.

Four faults are planted by the sign-off, each in a copy of the project, and each must turn a passing row into a failing one. The circuit faults change the schematic and the drawing alike and redraw the GDS.

| Fault | Patch | Caught by, in `signoff run` of both configurations |
|---|---|---|
| Miller capacitor drawn 14.1 x 14.1 um, a tenth of its area | tests/faults/miller_cap_tenth.patch | phase_margin of snel.toml: 15 of 15 runs under 45 deg, down to -51.6 deg at ff_hot, 1 mA |
| start device xmn_start with its gate on gnd | tests/faults/start_gate_grounded.patch | startup_bias of snel.toml: 2 of 20 runs under 1 uA, both at ss_cold, down to 7.6e-6 uA at 2.2 V, 5 mA; at 27 C and 125 C leakage still starts the bias |
| twin pull-up xtwin with its gate on its diode, past the filter | tests/faults/twin_gate_on_diode.patch | psrr_1m_feedforward of snel.toml: 10 of 10 runs under 30 dB, down to 6.7 dB at ss_cold, 0.1 mA |
| ready track 0.22 um from the vbp track on Metal3 | tests/faults/ready_track_pitch.patch | wide_space_slack of core.toml: -0.02 um |

Sweeps outside CI, each recorded with the command that made it and on the extracted core where the regulator is simulated:

| Record | Made by | What it covers |
|---|---|---|
| [doc/crossings.rst](doc/crossings.rst) | `make crossings` | ss at 125 C with 2.2 and 3.6 V, ff at -40 C with 2.2 and 3.6 V, ff at 125 C with 2.2 V, and passives against transistors, on the bias, OTA and buffer benches and the loop, PSRR, step and start-up of the regulator |
| [doc/corners.md](doc/corners.md) | `make corners` | every row over ss, tt and ff, 2.2, 3.3 and 3.6 V, -40, 27 and 125 C |
| [doc/mismatch.md](doc/mismatch.md) | `make mc` | 200 samples of output error, phase margin at 0.1 mA and PSRR at 10 kHz and 1 MHz, at tt with 3.3 V and 27 C and at the supply and temperature extremes. Every sample that gave a value met its limit (worst output error 0.892 %, phase margin 61.5 deg, PSRR at 10 kHz 47.5 dB and at 1 MHz 37.7 dB). One loop run at -40 C and 3.6 V found no operating point and is listed as a failure |

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Loop gain at ff_hot](doc/plots/loop_gain_ff_hot.png)

![PSRR at 5 mA](doc/plots/psrr_5ma.png)

![Load step at tt](doc/plots/load_step_tt.png)

![Line steps at ss_cold](doc/plots/line_step_ss_cold.png)

![Start-up at tt](doc/plots/startup_tt.png)

![Output error over load at tt](doc/plots/vout_error_tt.png)

The plots come from `make plots`, which reruns the loop bench at tt and ff_hot, the PSRR bench at tt and ss_cold, the line-step bench at ss_cold and 5 mA, and the step, start-up and DC benches at tt, all on the extracted core. `make datasheet` writes doc/datasheet.md from the last `make signoff` runs and the model's figures in doc/model.csv.

## Loop model

`make model` runs the model bench of signoff/snel.toml at every corner, at 0.1 and 5 mA, and writes [doc/model.md](doc/model.md), doc/model.csv and the Bode plot below. At each corner and load the bench finds the operating point of the regulator with its extracted core, then simulates the schematic OTA, buffer, divider and pass device, the output capacitor, the load sink and the Miller capacitor at that point, and reads the wire capacitance of the extraction. snel/model.py solves the loop (ea, gate and vout, times the divider and the OTA's mirror term) from those admittances and compares its phase margin and its PSRR at 1 MHz with those of the transistors, simulated in the same run. The buffer's out row holds the twin's feed-forward as a high-pass, g + g_feed (s/w_f)/(1 + s/w_f) + sC, whose corner the bench fits to the buffer's admittances. It also gives the four named singularities (the dominant pole 1/(gm_p Ro_p Ro_a Cc), the output pole gm_p/Cout, the gate pole gm_buf/Cgate and the right-half-plane zero gm_p/Cc), the loop gain, PSRR at 10 kHz and 1 MHz, the static error and the output noise. The model_pm and model_psrr rows of signoff judge the differences, which the values table labels schematic because the block cells are listed schematics.

![Loop gain, model against extracted transistors](doc/plots/model_bode.png)

## Drawn core

snel_core is drawn by `layout/core.py` with klayout.db and the kit's PCells, 217.2 x 110.7 um (24,035 um2, from `signoff run signoff/core.toml`). The pass device and the 50 pF Cout, about 33,300 um2 of cap_cmim, stay outside it. Each group is a module of its own, placed and joined on Metal3 and Metal4 by core.py.

| Group | Module | Arrangement |
|---|---|---|
| OTA | layout/ota.py | input pair interdigitated ABBA ABBA with end dummies in its own n-well on the common source; NMOS mirrors common-centroid ABCD DCBA with end dummies in one p-tap ring; PMOS output mirror AB BA, with the skew of xsource read from cells/snel_ota.sp |
| bias | layout/bias.py | 1:4 pair as W W U W W in one row of 20 um fingers, end dummies, p-tap ring; start-up and hold stacks in 0.3/10 um segments |
| buffer, Cf, Cc, divider | layout/buffer.py | twin and follower side by side in one orientation, each in its own n-well on its source, the diode beside the twin in the vin well; feed mirror and keeper sinks in a p-tap ring below; the eight rhigh filter segments along the buffer's bottom edge, and Cf beside Cc; divider units in the order D T B T B B B T T T B T B D, so both halves share one centroid, with Cff under the fb tap; Cc with its Metal5 plate on vout |

`signoff run signoff/core.toml` checks DRC, LVS and extraction of the core and holds three rows of its own: the output error with the extracted core in the regulator, and two kit rules that `layout/rules.py` measures on the GDS (the largest distance from N+ Activ outside an n-well to a substrate tie, 12.4 um against 20 um, and the least slack beside wide lines of Metal1 to Metal5 and TopMetal2, 0.10 um). Its layout fault packs two Metal3 tracks 0.22 um apart and is caught by the wide-line row. The last CI run ended SIGNOFF PASS on this configuration.

![Drawn core](doc/plots/core_layout.png)

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout with its Python module, Magic, Netgen and the sign-off command `signoff`, which the machine image provides, plus Python 3 with pip. Then these two commands set up the Python packages and run the regulator at tt, and run every test that CI runs:

```
python3 -m pip install -r requirements.txt && make typ
make test
```

`make typ` draws the core and runs the DC sweep, loop gain, PSRR, load step and start-up of the whole regulator at tt, 3.3 V and 27 C through `signoff sim`, with the core extracted. `make test` runs the unit tests of the model, measurement, datasheet and layout-rule code, draws the core, and then runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs what it needs and calls `make test`. No GDS is committed, so every target that simulates draws the core first.

| Target | What it does |
|---|---|
| `make gds` | draws build/gds/snel_core.gds from layout/core.py |
| `make layout` | draws the core and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's rows and its layout fault) |
| `make crossings`, `make corners`, `make mc` | the sweeps above, which rewrite their records in doc/ (about 1, 5 and 10 minutes on 8 cores) |
| `make model` | the loop model at every corner, 0.1 and 5 mA: doc/model.md, doc/model.csv and doc/plots/model_bode.png (under a minute) |
| `make plots` | the plots in doc/plots/, from fresh runs of the benches and the GDS |
| `make datasheet` | doc/datasheet.md and the results table of this README, from the last `make signoff` runs and doc/model.csv |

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
| benches/ | ngspice decks, one per row group (dc, loop, step, psrr, startup, line, iq, noise, rhigh), the shared fixture, and the block benches (bias, ota, buffer, loop_fb) |
| layout/ | the drawing of the core (core.py with one module per group, parts.py), the rule measurements (rules.py) and the layout picture |
| signoff/ | the configurations of the regulator (snel.toml) and the drawn core (core.toml), the copy of the locked limits, and pending |
| sweeps/ | the configurations of the crossings, corners and mismatch sweeps, which add corners and rows to snel.toml |
| snel/ | the loop model (model.py) and its block simulations (blocks.py, the model bench) and record (report.py), and the measurement, sweep, plotting and datasheet code, in Python |
| tests/ | unit tests, their test inputs in tests/cases/, and the patches of the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, design failure notes, the model and sweep records, and plots |

The block benches are not judged by any row. Run them with `signoff sim signoff/snel.toml bias ota buffer --corner tt,ss_cold,ff_hot`.
