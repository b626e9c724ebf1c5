# SNEL

SNEL is an output-capacitor-less low-dropout regulator, a hard macro on IHP SG13G2 for the analog front end of a sensor or imaging chip. It delivers 1.2 V at 0.1 to 5 mA from a 2.2 to 3.6 V input, with 50 pF of cap_cmim as its only output capacitance. A PMOS pass device is driven through a PMOS source follower, which moves the pass gate pole to tens of megahertz. A Miller capacitor from the output back to the error-amplifier output sets the dominant pole and splits the output pole away from it, so the loop stays stable down to 0.1 mA. The follower's pull-up is a twin of the follower whose gate is filtered to a quiet copy of its bias. Above the filter's corner, 20.8 to 59.8 kHz over the corners in make model, the twin feeds the supply ripple forward into the pass gate, which then follows vin, so the rejection at 1 MHz no longer rests on the loop gain alone. A replica of one pass finger limits the output current, so a short of vout to gnd draws at most 15.2 mA (extracted, in the run that the results table below comes from) where it drew up to 390 mA without the limit in a trial deck. Every device is an sg13_hv MOS or a kit passive. The 0.6 V reference comes from outside the macro.

```
 vin ──┬────────────────┬────────────────┬─────────────────┐
       │                │                │                 │
  ┌────┴──────┐   ┌─────┴──────┐   ┌─────┴──────┐   ┌──────┴────┐
  │ snel_bias │vbp│  snel_ota  │ea │ snel_buffer│gate│ snel_pass │
  │ β-mult.   ├──►│ current-   ├──►│ PMOS       ├─┬─►│ PMOS      ├──┬──── vout
  │ +start-up │   │ mirror OTA │   │ follower   │ │  │ 2.5 mm    │  │
  │ +ready    ├──►│ +ea hold   │ ┌►│ +twin feed │ │  │ +replica  │  │
  │           │   │            │ │ │  forward   │ │  │  1:250    │  │
  │           │   │            │ │ │ +gate hold │ │  └─────┬─────┘  │
  └──┬──┬─────┘   └─┬──────┬───┘ │ └────────────┘ │        │replica │
     │  │           │      │     │           gate │  ┌─────┴─────┐  │
     │  │           │      │     │                └──┤ snel_limit│  │
     │  │           │      │     │        ea ◄───────┤ threshold,│  │
     │  │           │      │     │                   │ excess to │  │
     │  │           │      │     │                   │ ea, gate  │  │
     │  │           │      │     │                   │ pull-up   │  │
     │  │           │      │     │                   └───────────┘  │
     │  └─ ready ───┼──────┼─────┘      ea ◄──── Cc 3.6 pF ─────────┤
     │vbp           │+     │-                            snel_cout ═╡ 50 pF
     │             fb     vref                                      │
     │  ┌────────────┴─┐  tap12..tap20  ┌────────────────────┐      │
     └─►│ snel_select  │◄───────────────┤ snel_divider       │◄──── vsense
        │ detectors,   │                │ 30 rppd units,     │
        │ decoder,     │                │ Cff 1.0 pF         │
        │ 8 tap        │                └────────────────────┘
        │ switches     │
        └──┬───┬───┬───┘
         vsel0 vsel1 vsel2
```
The output is set by the 3-bit code on vsel0 to vsel2, pins from the chip's 1.2 V domain. The divider is one string of 30 equal rppd units from vsense to gnd, and the output select closes exactly one of eight hv NMOS switches from a tap of the string to fb, so every code is a ratio of whole units. An open pin reads low, and the all-low code gives 1.2 V. Each pin switches between 0.47 and 0.69 V over the corners (vsel_threshold, on the schematics of the select block, its bias and the divider), so 1.2 V logic with 10 % tolerance reads correctly. The pins are static controls: a change of code breaks the old tap's switch at once and makes the new one over a few microseconds, and the output walks to the new level, as the Output codes table below gives.

| vsel2 vsel1 vsel0 | 100 | 101 | 110 | 111 | 000 | 001 | 010 | 011 |
|---|---|---|---|---|---|---|---|---|
| tap, units above gnd | 20 | 18 | 17 | 16 | 15 | 14 | 13 | 12 |
| vout (V), 0.6 V x 30 / tap | 0.900 | 1.000 | 1.059 | 1.125 | 1.200 | 1.286 | 1.385 | 1.500 |

The core (bias, OTA, buffer, Cc, divider, output select and current limit) is `snel_core`. It is drawn, as are the pass device `snel_pass` and the output capacitor `snel_cout`, and the three are assembled into the hard macro `snel`, 330.5 x 253.0 um, with its LEF, an xschem symbol and a SystemVerilog black box (doc/macro.rst). Every row is simulated with the three blocks extracted. You tie vsense to vout at the load, which gives the regulator a Kelvin sense.

Until the bias carries current, ea and the pass gate are held at vin, which keeps the output under 1.32 V during the 10 us input ramp of startup_peak. The node ready drives both holds. It is pulled low from vin near 1 V and released by a copy of the bias current. A faster ramp can outrun the holds. With an input ramp of 1 or 2 us to 3.3 V or more at 125 C, the output can overshoot far above 1.32 V before the loop runs, which no row covers, so the datasheet rates the input ramp at 10 us or slower.

The pass device carries a replica finger whose drain feeds snel_limit. Once a quarter of the replica current exceeds a threshold of about 10 uA, which three Vgs/R currents over a 312 kOhm rppd and a share of vbp hold flat over process and temperature, four times the excess is injected into ea and the output current is held. The load at which vout falls 2 % under its code is 9.50 to 11.4 mA over the corners, codes and mismatch samples, and a hard short draws 11.5 to 15.2 mA (both extracted, from the run of the results table), because the injection must also outweigh the OTA's tail. A gate pull-up, armed only while the limit holds the output, lifts the pass gate if the buffer's follower cuts off when a short opens. doc/current-limit.rst gives the design and the failures on the way.

## Results

The table below is the results table of the datasheet, [doc/datasheet.md](doc/datasheet.md), which also gives the ports with their layers, the operating conditions, the areas and rows of the drawn blocks and the macro, and the loop model's figures at every corner and code. `make test` (or `make signoff`), then `make model` and `make datasheet`, remake both from fresh runs. The model_pm, code_model_pm and model_psrr rows compare the loop model with the extracted transistors, and signoff's own values table labels them schematic, because the model's block simulations use the schematic OTA, buffer, divider and output select.

<!-- results: written by make datasheet from doc/datasheet.md -->
Every figure in this table is from `signoff run signoff/snel.toml`, which ended SIGNOFF PASS. The netlist column says which netlist gave the figure. An extracted figure simulates snel_pass, snel_cout and snel_core from the extractions of their drawn layouts, with their wiring capacitance. The netlist of snel_pass is build/extracted/snel_pass_merged.spice, in which its 251 extracted fingers are merged into 2 devices and every extracted capacitance is kept. The worst value, its place and the status are signoff's own, and the where column gives the corner and condition.

| Row | Description | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| vout_tt | regulation at typical alone: worst output error over 0.1 to 5 mA | at most 2 % | 0.03332 % | tt | extracted | met |
| vout | worst output error over 0.1 to 5 mA, every corner, supply and temperature | at most 2 % | 0.142 % | ss_cold, 2.2 V, -40 C | extracted | met |
| vout_mismatch | worst output error over 0.1 to 5 mA in every mismatch sample, at the supply and temperature extremes | at most 2 % | 0.4498 % | tt, 2.2 V, -40 C, sample 4 | extracted | met |
| phase_margin | loop phase margin at 0.1, 1 and 5 mA | at least 45 deg | 65.66 deg | ff_hot, 0.1 mA | extracted | met |
| step_undershoot | dip of vout on the 0.1 to 5 mA load step with 1 us edges | at most 200 mV | 72.47 mV | fs_hot | extracted | met |
| step_overshoot | rise of vout on the 5 to 0.1 mA load step with 1 us edges | at most 200 mV | 81.32 mV | fs_hot | extracted | met |
| step_settle_up | time from the start of the 0.1 to 5 mA edge until vout stays within 12 mV of its settled level | at most 5 us | 1.012 us | fs_hot | extracted | met |
| step_settle_down | time from the start of the 5 to 0.1 mA edge until vout stays within 12 mV of its settled level | at most 5 us | 1.143 us | fs_hot | extracted | met |
| psrr_10k | supply rejection at 10 kHz | at least 40 dB | 45.68 dB | ss_cold, 5 mA | extracted | met |
| psrr_1m | supply rejection at 1 MHz | at least 20 dB | 34.9 dB | ff_hot, 5 mA | extracted | met, stretch |
| startup_time | time from the start of a 10 us input ramp until vout stays within 2 % of 1.2 V | at most 50 us | 12.78 us | ss_cold, 2.2 V, 5 mA | extracted | met |
| startup_bias | reference branch current at the end of start-up: a fifth of its design value, decades above its zero-current state | at least 1 uA | 3.912 uA | ss_cold, 2.2 V, 5 mA | extracted | met |
| iq | input current with no load, taken from a settled transient | at most 200 uA | 167.9 uA | tt | extracted | met |
| model_pm | \|phase margin of the loop model - phase margin of the transistors\| | at most 5 deg | 0.3384 deg | ff_hot, 5 mA | model | met |
| noise | output noise from 10 Hz to 100 kHz | at most 80 uVrms | 43.8 uVrms | fs_hot, 0.1 mA | extracted | met, stretch |
| startup_peak | highest vout during and after the 10 us input ramp, for the thin-oxide loads on the 1.2 V rail | at most 1.32 V | 1.227 V | fs_hot, 3.6 V, 125 C, 0.1 mA | extracted | met |
| line_step_dev | largest distance of vout from its settled level after vin steps by 0.3 V and between 2.2 and 3.6 V in 1 us, up and down | at most 200 mV | 187.6 mV | ss_cold, 5 mA | extracted | met |
| line_step_settle | time from each vin edge until vout stays within 12 mV (1 % of 1.2 V) of its settled level | at most 10 us | 1.594 us | sf_hot, 5 mA | extracted | met |
| psrr_1m_feedforward | rejection of a 1 MHz ripple on vin, which the buffer's feed-forward sets | at least 30 dB | 34.37 dB | ff_hot, 0.1 mA | extracted | met |
| code_vout | worst output error from the code's exact value over 0.1 to 5 mA, every code | at most 2 % | 0.1429 % | ss_cold, 2.2 V, -40 C, code 3 | extracted | met |
| code_phase_margin | loop phase margin at 0.1, 1 and 5 mA, every code | at least 45 deg | 51.27 deg | ff_hot, 0.1 mA, code 4 | extracted | met |
| code_psrr_10k | rejection of a 10 kHz ripple on vin at 5 mA, every code | at least 40 dB | 43.7 dB | ss_cold, 5 mA, code 3 | extracted | met |
| code_step_undershoot | drop below the settled level on the 0.1 to 5 mA load step, 1.5 and 0.9 V codes | at most 200 mV | 73.09 mV | fs_hot, code 3 | extracted | met |
| code_step_overshoot | rise above the settled level on the 5 to 0.1 mA load step, 1.5 and 0.9 V codes | at most 200 mV | 90.23 mV | fs_hot, code 3 | extracted | met |
| code_step_settle_up | time from the start of the 0.1 to 5 mA edge until vout stays within 1 % of the code's level around its settled level | at most 5 us | 1.019 us | fs_hot, code 3 | extracted | met |
| code_step_settle_down | time from the start of the 5 to 0.1 mA edge until vout stays within 1 % of the code's level around its settled level | at most 5 us | 1.218 us | fs_hot, code 4 | extracted | met |
| code_startup | time from the start of the input ramp until vout stays within 2 % of the code's level, 1.5 and 0.9 V codes | at most 50 us | 12.95 us | ss_cold, 2.2 V, 5 mA, code 3 | extracted | met |
| code_startup_peak | highest vout during and after the input ramp above the code's level, 1.5 and 0.9 V codes | at most 0.12 V | 0.03191 V | sf_hot, 3.6 V, 0.1 mA, code 3 | extracted | met |
| code_change_undershoot | drop below the lower of the old and new settled levels after a code change | at most 200 mV | 0.3306 mV | ff_hot, 0.1 mA, code 3 | extracted | met |
| code_change_overshoot | rise above the higher of the old and new settled levels after a code change | at most 200 mV | 14.73 mV | ff_hot, 0.1 mA, code 2 | extracted | met |
| code_change_settle_down | time from a code change downwards until vout stays within 1 % of the new code's level around its settled level | at most 20 us | 6.54 us | ss_cold, 5 mA, code 3 | extracted | met |
| code_change_settle_up | time from a code change upwards until vout stays within 1 % of the new code's level around its settled level | at most 20 us | 5.877 us | ss_cold, 5 mA, code 3 | extracted | met |
| vsel_threshold | level of a vsel pin at which its code takes effect, rising and falling, each pin | 0.3 to 0.8 V | 0.6924 V | ss_cold, pin 0 | schematic | met |
| limit_current | load at which vout falls 2 % under its code as the load sink sweeps from 5 to 25 mA | at least 7.5 mA | 9.497 mA | ss_cold, -40 C, code 3 | extracted | met |
| limit_current_mismatch | load at which vout falls 2 % under its code, in every mismatch sample, at the default code and -40 C, where the limit at tt is least | at least 7.5 mA | 9.728 mA | tt, -40 C, sample 11 | extracted | met |
| short_current | current into a short of vout to gnd, 11 us after its switch has closed | at most 20 mA | 15.21 mA | ff_hot, 3.6 V, 125 C, 0.1 mA | extracted | met |
| short_current_mismatch | current into a short of vout to gnd in every mismatch sample, at the highest input and temperature | at most 20 mA | 14.42 mA | tt, 3.6 V, 125 C, 0.1 mA, sample 18 | extracted | met |
| short_settle | time from the start of the switch's edge until the current into the short stays within 5 % of its final value | at most 10 us | 0.5587 us | ss_cold, 2.2 V, 125 C, 0.1 mA | extracted | met |
| release_overshoot | rise of vout above its code after the short opens with a 1 us edge | at most 200 mV | 59.42 mV | ff_hot, 0.1 mA | extracted | met |
| release_settle | time from the start of the opening edge until vout stays within 2 % of its code | at most 50 us | 1.372 us | ss_cold, 5 mA | extracted | met |
| filter_noise | thermal noise density of one rhigh segment of the buffer's filter at 100 kHz over that of an ideal resistor of its value | 0.9 to 1.1  | 1 | tt | kit device | met |
| model_psrr | \|PSRR at 1 MHz of the loop model - PSRR at 1 MHz of the transistors\| | at most 3 dB | 1.505 dB | ss_cold, 0.1 mA | model | met |
| code_model_pm | \|phase margin of the loop model - phase margin of the transistors\| at the 1.5 and 0.9 V codes | at most 5 deg | 0.2991 deg | ff_hot, 5 mA, code 3 | model | met |

These rows stand in signoff/pending, with the reasons given there:

- vsel_threshold (met): vsel_threshold is met only on the schematics of the select block, its bias and the divider, 0.47 to 0.69 V over the corners; a slow ramp of a vsel pin through the regulator stops ngspice in some runs, because the decoder's matrix fails at the pivot threshold that the extracted core needs, and three recorded attempts did not mend it (doc/bench-failures.rst)
<!-- end of results -->

### Output codes

<!-- codes: written by make datasheet from doc/datasheet.md -->
Every figure of this table is from `signoff run signoff/snel.toml`, with the extracted netlist. The output is read at 2.5 mA in every dc run of the code, over the corners, 2.2 and 3.6 V, and -40 and 125 C. The error is the worst over 0.1 to 5 mA from the same runs (code_vout), the phase margin the least at 0.1, 1 and 5 mA at every corner (code_phase_margin), and the rejection at 10 kHz the least at 5 mA at every corner (code_psrr_10k). The rejection at 1 MHz is the least that the same psrr runs print (psrr_1m_db), which no code row judges.

| vsel2 vsel1 vsel0 | Tap | Code (V) | Output (V) | Worst error | Phase margin | PSRR at 10 kHz | PSRR at 1 MHz |
|---|---|---|---|---|---|---|---|
| 100 | 20 | 0.900 | 0.8990 to 0.9001 | 0.141 % | 51.3 deg | 48.2 dB | 36.7 dB |
| 101 | 18 | 1.000 | 0.9989 to 1.0002 | 0.141 % | 56.6 deg | 47.3 dB | 36 dB |
| 110 | 17 | 1.059 | 1.0576 to 1.0590 | 0.142 % | 59.5 deg | 46.8 dB | 35.7 dB |
| 111 | 16 | 1.125 | 1.1237 to 1.1252 | 0.142 % | 62.5 deg | 46.2 dB | 35.3 dB |
| 000 | 15 | 1.200 | 1.1986 to 1.2002 | 0.142 % | 65.7 deg | 45.7 dB | 34.9 dB |
| 001 | 14 | 1.286 | 1.2842 to 1.2859 | 0.142 % | 69 deg | 45.1 dB | 34.5 dB |
| 010 | 13 | 1.385 | 1.3830 to 1.3848 | 0.143 % | 72.6 deg | 44.4 dB | 34.1 dB |
| 011 | 12 | 1.500 | 1.4983 to 1.5002 | 0.143 % | 76.3 deg | 43.7 dB | 33.6 dB |

A code change breaks the old tap's switch at once and makes the new one over a few microseconds, so the output walks to the new code. A step down from 1.5 to 0.9 V at 0.1 mA, where only the load discharges Cout, settles within 1 % in at most 6.5 us (ss_cold, 0.1 mA, code 3, code_change_settle_down).
<!-- end of codes -->

The loop bench also prints the phase margin with the load sink off (pm_noload_deg), which no row judges. Over every code it falls to 7.48 deg at ff_hot (the datasheet gives each corner), so keep at least 0.1 mA of load. The quiescent current is specified at tt alone, at the default code, and it is 167.9 uA there (161.6 uA before the current limit). In the last make corners run, which was made before the output select and its 2 uA, it reached 219.7 uA at ff, 3.6 V and 125 C. startup_bias reads the branch current as the voltage on the reference rppd over its drawn 10736 Ohm, so it reads about 9 % high at ss_cold and 8 % low at ff_hot, where the resistor moves with its corner. No run of `signoff run` on any configuration needs ngspice's transient fallback to find its operating point (none of the 994 ngspice logs of the clean-clone CI run that took 16 min 14 s shows it, with the pass device and Cout extracted). The last make mc run, with the drawn blocks extracted, needed it in none of its 3230 runs, and every run gave its figures.

Seven faults are planted by the sign-off, each in a copy of the project, and each must turn a passing row into a failing one. The circuit faults change the schematic and the drawing alike and redraw the GDS. The figures are from the clean-clone CI run that took 16 min 14 s.

| Fault | Patch | Caught by |
|---|---|---|
| Miller capacitor drawn 15.5 x 15.5 um, a tenth of its area | tests/faults/miller_cap_tenth.patch | phase_margin of snel.toml: 15 of 15 runs under 45 deg, down to -47.8 deg at ff_hot, 1 mA |
| start device xmn_start with its gate on gnd | tests/faults/start_gate_grounded.patch | startup_bias of snel.toml: 2 of 20 runs under 1 uA, both at ss_cold, down to 8.9e-6 uA at 2.2 V, 0.1 mA; at 27 C and 125 C leakage still starts the bias |
| twin pull-up xtwin with its gate on its diode, past the filter | tests/faults/twin_gate_on_diode.patch | psrr_1m_feedforward of snel.toml: 10 of 10 runs under 30 dB, down to 6.1 dB at ss_cold, 0.1 mA |
| decoder outputs of codes 001 and 010 swapped | tests/faults/decoder_outputs_swapped.patch | code_vout of snel.toml: 40 of 160 runs over 2 %, up to 7.77 % at ff_hot, 3.6 V, 125 C, code 001 |
| ready track 0.22 um from the vbp track on Metal3 | tests/faults/ready_track_pitch.patch | wide_space_slack of core.toml: -0.02 um |
| one Cout plate's top plate left off the vout trunk | tests/faults/cout_plate_off.patch | cout_cap of cout.toml: 43.9 pF at tt |
| the limit's reference resistor tied to gnd after two of its six segments | tests/faults/reference_resistor_shorted.patch | short_current of snel.toml: 20 of 20 runs over 20 mA, from 23.6 to 41.4 mA (ff_hot, 3.6 V, 125 C) |

Sweeps outside CI, each recorded with the command that made it and with the drawn blocks extracted where the regulator is simulated. None of these records covers the current limit. The crossings and corners records were made before the output select was added, with only the core drawn and at the only code there was, 1.2 V. A rerun of them now also runs every row of the codes, so it takes several times longer than the times given below. The mismatch record is from the drawn macro.

| Record | Made by | What it covers |
|---|---|---|
| [doc/crossings.rst](doc/crossings.rst) | `make crossings` | ss at 125 C with 2.2 and 3.6 V, ff at -40 C with 2.2 and 3.6 V, ff at 125 C with 2.2 V, and passives against transistors, on the bias, OTA and buffer benches and the loop, PSRR, step and start-up of the regulator |
| [doc/corners.md](doc/corners.md) | `make corners` | every row over ss, tt and ff, 2.2, 3.3 and 3.6 V, -40, 27 and 125 C |
| [doc/mismatch.md](doc/mismatch.md) | `make mc` | 200 samples of output error, phase margin at 0.1 mA and PSRR at 10 kHz and 1 MHz, at tt with 3.3 V and 27 C and at the supply and temperature extremes. Every sample met its limit (worst output error 0.775 %, phase margin 69.0 deg, PSRR at 10 kHz 45.8 dB and at 1 MHz 36.5 dB), and no run was lost |

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Loop gain at ff_hot](doc/plots/loop_gain_ff_hot.png)

![PSRR at 5 mA](doc/plots/psrr_5ma.png)

![Load step at tt](doc/plots/load_step_tt.png)

![Line steps at ss_cold](doc/plots/line_step_ss_cold.png)

![Start-up at tt](doc/plots/startup_tt.png)

![Output error over load at tt](doc/plots/vout_error_tt.png)

![Code change 1.5 to 0.9 V and back at tt](doc/plots/code_change_tt.png)

![Short and release at tt](doc/plots/short_release_tt.png)

The plots come from `make plots`, which reruns the loop bench at tt and ff_hot, the PSRR bench at tt and ss_cold, the line-step bench at ss_cold and 5 mA, and the step, start-up and DC benches at tt, all at the default code, the code-change bench from 011 (1.5 V) to 100 (0.9 V) and back at tt, and the release bench at tt with 0.1 and 5 mA left, all with the three drawn blocks extracted, and draws the pictures of the core and the macro. `make datasheet` writes doc/datasheet.md from the last `make signoff` runs and the model's figures in doc/model.csv.

## Loop model

`make model` runs the model bench of signoff/snel.toml at every corner, at 0.1 and 5 mA, at the default code and at the 1.5 and 0.9 V codes, and writes [doc/model.md](doc/model.md), doc/model.csv and the Bode plot below. At each corner, code and load the bench finds the operating point of the regulator with its drawn blocks extracted, then simulates the schematic OTA, buffer and divider with the output select at that code, the extracted pass device and output capacitor, the load sink and the Miller capacitor at that point, and reads the wire capacitance of the core's extraction. snel/model.py solves the loop (ea, gate and vout, times the divider and the OTA's mirror term) from those admittances and compares its phase margin and its PSRR at 1 MHz with those of the transistors, simulated in the same run. The buffer's out row holds the twin's feed-forward as a high-pass, g + g_feed (s/w_f)/(1 + s/w_f) + sC, whose corner the bench fits to the buffer's admittances. It also gives the four named singularities (the dominant pole 1/(gm_p Ro_p Ro_a Cc), the output pole gm_p/Cout, the gate pole gm_buf/Cgate and the right-half-plane zero gm_p/Cc), the loop gain, PSRR at 10 kHz and 1 MHz, the static error and the output noise. The model_pm, code_model_pm and model_psrr rows of signoff judge the differences, which the values table labels schematic because the block cells are listed schematics.

![Loop gain, model against extracted transistors](doc/plots/model_bode.png)

## Drawn macro

The macro snel is 330.5 x 253.0 um (83,595 um2, from `signoff run signoff/macro.toml`). `layout/macro.py` places the core at the bottom, the pass device above the core's gate pin and the eight Cout plates over the pass device, clear of the core, and joins them with 12 um straps of Metal4 for vin, vout and gnd (24 mA). Every port is labelled at the macro's edge: vin at the top, vout at the right, gnd, vref and vsense at the bottom, and the code pins at the left. doc/macro.rst gives the floorplan, the straps and the netlists that are simulated.

| Configuration | Cell | Checks | Its own rows |
|---|---|---|---|
| signoff/core.toml | snel_core | DRC, LVS, extraction | output error in the regulator, tie distance, wide-line slack |
| signoff/pass.toml | snel_pass | DRC, LVS, extraction | source-gate voltage at 5 mA with 1.2 V on the drain, at most 1.0 V |
| signoff/cout.toml | snel_cout | DRC, LVS, extraction | capacitance at tt, at least 49 pF |
| signoff/macro.toml | snel | DRC, LVS, extraction, LEF | phase margin at 0.1, 1 and 5 mA on the whole extraction, tie distance, wide-line slack |

`make macro` writes the GDS and the LEF (build/gds/snel.gds and build/lef/snel.lef, written by Magic with `lef write -hide`, class BLOCK, the ports as its only pins). cells/snel.sym is the xschem symbol and cells/snel.sv the SystemVerilog black box for a chip's top-level netlist, both with the ports of `.subckt snel` in its order, which tests/test_views.py checks by netlisting a schematic that places the symbol with xschem and reading the black box with Yosys.

![Drawn macro](doc/plots/macro_layout.png)

## Drawn core

snel_core is drawn by `layout/core.py` with klayout.db and the kit's PCells, 315.5 x 113.0 um (35,633 um2, from `signoff run signoff/core.toml`). Each group is a module of its own, placed and joined on Metal2 to Metal4 by core.py. The output select sits at the left edge, where vsel0 to vsel2 leave the core, and its tap pads face the divider's across a channel of Metal3 columns.

| Group | Module | Arrangement |
|---|---|---|
| output select | layout/output_select.py | the three detectors with their inverters and pin pull-downs up the left edge, the decoder slices in a column of their own with their MOS capacitors, and the eight tap switches in one column by the right edge beside a short fb line; the detector loads on vbp and the decoder's current limits on their own gate line |
| divider | layout/divider.py | 30 units in two rows with five dummies, placed so that the 15 units below tap 15 and the 15 above it share their centroid in x and y, so a linear gradient cancels at the default code; Cff below the rows on the fb line |
| OTA | layout/ota.py | input pair interdigitated ABBA ABBA with end dummies in its own n-well on the common source; NMOS mirrors common-centroid ABCD DCBA with end dummies in one p-tap ring; PMOS output mirror AB BA, with the skew of xsource read from cells/snel_ota.sp |
| bias | layout/bias.py | 1:4 pair as W W U W W in one row of 20 um fingers, end dummies, p-tap ring; start-up and hold stacks in 0.3/10 um segments |
| buffer, Cf, Cc | layout/buffer.py | twin and follower side by side in one orientation, each in its own n-well on its source, the diode beside the twin in the vin well; feed mirror and keeper sinks in a p-tap ring below; the eight rhigh filter segments along the buffer's bottom edge, and Cf beside Cc; Cc with its Metal5 plate on vout |
| current limit | layout/limit.py | the six 100 um rppd segments of the reference up the right edge; the sense mirror and the reference's NMOS in a p-tap row above; the threshold, bias-share, pull-up and injection PMOS in one n-well on vin; the follower copy in a well of its own on the gate net; Metal1 and Metal2 only, so the core's tracks cross it |

The divider's centroid holds only at tap 15. At the other taps a linear gradient leaves the two parts of the string up to 5.6 um apart in x (tap 20) and 4.1 um in y (tap 13), which the output error rows include only as far as the kit's models do.

`signoff run signoff/core.toml` checks DRC, LVS and extraction of the core and holds three rows of its own: the output error with the extracted core in the regulator, and two kit rules that `layout/rules.py` measures on the GDS (the largest distance from N+ Activ outside an n-well to a substrate tie, 12.4 um against 20 um, and the least slack beside wide lines of Metal1 to Metal5 and TopMetal2, 0.10 um). Its layout fault packs two Metal3 tracks 0.22 um apart and is caught by the wide-line row. The clean-clone CI run that took 16 min 14 s ended SIGNOFF PASS on this configuration.

![Drawn core](doc/plots/core_layout.png)

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout with its Python module, Magic, Netgen, xschem, Yosys and the sign-off command `signoff`, which the machine image provides, plus Python 3 with pip. Then these two commands set up the Python packages and run the regulator at tt, and run every test that CI runs:

```
python3 -m pip install -r requirements.txt && make typ
make test
```

`make typ` draws the core, the pass device and Cout and runs the DC sweep, loop gain, PSRR, load step, start-up, current limit, short and release of the whole regulator at tt, 3.3 V and 27 C and the default code through `signoff sim`, with the three blocks extracted. `make test` runs the unit tests of the model, measurement, datasheet, layout-rule and netlist code and of the symbol and black box, draws the blocks and the macro, and then runs `signoff run` on each configuration in signoff/, printing the time of each, and prints signoff/pending. `.ci/run` installs what it needs and calls `make test`. `make test` runs each configuration with two signoff jobs more than the cores, because signoff splits its jobs evenly between a configuration's planted faults. With the current limit, the clean-clone run that the results table comes from took 16 min 14 s (897 s for `signoff run signoff/snel.toml`, 659 s of rows and 237 s of faults, and 57 s for the four configurations of the drawn blocks and the macro), over the 15 minutes that CI should stay under. The run before it, with the reference's start-up kick at an eighth of a vbp unit, took 13 min 32 s, and its user CPU time was 5100 s against 5848 s. A clean-clone run of the commit that brought these documents took 17 min 12 s (6021 s of user CPU time) and also ended SIGNOFF PASS on every configuration. That machine reports 8 CPUs and is shared, and the host took up to 39 % of them during this work, so its speed varies from run to run (doc/bench-failures.rst). No GDS is committed, so every target that simulates draws the blocks first.

| Target | What it does |
|---|---|
| `make gds` | draws the core, the pass device and Cout (build/gds/) and merges the pass device's extracted fingers |
| `make macro` | assembles build/gds/snel.gds and writes build/lef/snel.lef |
| `make layout` | draws everything and runs `signoff run` on core.toml, pass.toml, cout.toml and macro.toml (DRC, LVS, extraction, the LEF and their rows) |
| `make crossings`, `make corners`, `make mc` | the sweeps above, which rewrite their records in doc/ (make mc took 22 minutes on 8 cores) |
| `make model` | the loop model at every corner, 0.1 and 5 mA, at the default, 1.5 and 0.9 V codes: doc/model.md, doc/model.csv and doc/plots/model_bode.png |
| `make plots` | the plots in doc/plots/, from fresh runs of the benches and the GDS |
| `make datasheet` | doc/datasheet.md and the results table of this README, from the last `make signoff` runs and doc/model.csv |

`signoff` is the project's sign-off tool, and the project writes none of the checks that it makes. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one list of open items, which also names every part of the specification that is not built yet.

## Ports

The order is that of `.subckt snel`, of the symbol and of the black box. The layers are those of the LEF's pins.

| Port | Direction | Layer, edge | Description |
|---|---|---|---|
| vin | supply | Metal4, top | input, 2.2 to 3.6 V |
| vref | input | Metal4, bottom | 0.6 V reference, 10 kOhm source |
| vout | output | Metal4, right | 0.9 to 1.5 V by the code, 0.1 to 5 mA |
| vsense | input | Metal4, bottom | divider top, tied to vout at the load |
| vsel0, vsel1, vsel2 | input | Metal2, left | output code, 1.2 V CMOS logic, each pulled low inside; static, no timing arcs |
| gnd | supply | Metal4, bottom left | ground and substrate |

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, the core and top cells, the xschem symbol snel.sym and the black box snel.sv |
| benches/ | ngspice decks, one per row group (dc, loop, step, psrr, startup, line, change, detect, limit, short, release, iq, noise, rhigh, pass_vsg, cout_cap), the shared fixture, and the block benches (bias, ota, buffer, loop_fb) |
| layout/ | the drawing of the core (core.py with one module per group, parts.py), the pass device (pass_device.py), Cout (cout.py) and the macro (macro.py), the LEF writer (lef.py), the rule measurements (rules.py) and the layout picture |
| signoff/ | the configurations of the regulator (snel.toml), the drawn core, pass device, Cout and macro (core.toml, pass.toml, cout.toml, macro.toml), the corners and simulator options that they share (common/), the copy of the locked limits, and pending |
| sweeps/ | the configurations of the crossings, corners and mismatch sweeps, which add corners and rows to snel.toml |
| snel/ | the loop model (model.py) and its block simulations (blocks.py, the model bench) and record (report.py), the pass device's merged-finger netlist (fingers.py), and the measurement, sweep, plotting and datasheet code, in Python |
| tests/ | unit tests, their test inputs in tests/cases/ (among them the schematic that places the symbol), and the patches of the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, design failure notes, the model and sweep records, and plots |

The block benches are not judged by any row. Run them with `signoff sim signoff/snel.toml bias ota buffer --corner tt,ss_cold,ff_hot`.
