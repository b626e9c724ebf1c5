SNEL design review
==================

The plan was reviewed before circuit work by reviewers who had only the specification and the plan. Finding 19 comes from a second reading of the plan, findings 20 to 28 from a second review of the first cut, its start-up hold and the drawn core, and findings 30 and 33 from a third review of the supply feed-forward and the operating point. Findings 29, 31, 32 and 34 of that review concern the programmable output, and findings 35, 36 and 38 of a fourth review the current limit, the release of a short and the run time of the drawn macro. Finding 39 comes from runs of the whole macro with input ramps faster than that of the start-up rows. This table keeps each fault that held for the plan, how it was fixed, and the run that covers it. The figures of findings 1 to 18 are schematic figures of the first cut, from its ``signoff run signoff/snel.toml`` (three corners, 20 mismatch samples at tt), from the block benches run as ``signoff sim signoff/snel.toml ota bias buffer --corner tt,ss_cold,ff_hot``, or from the ``signoff sim`` call named in the row. The same runs now simulate the extracted core, and the README gives their figures. Findings 19 to 28 and 33 give figures of the extracted core unless the row says schematic. Findings 29 to 32 and 34 to 36 give the figures of the CI run that the README's results table comes from, with the core, the pass device and Cout extracted, unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A five-transistor OTA with PMOS inputs at 0.6 V cannot lift ea above about 1.5 V, while ea must reach about 2.7 V at 3.6 V input and light load.
     - serious
     - Current-mirror OTA with its output taken through a PMOS mirror from vin.
     - dc at ff_hot and ss_cold, ea printed: ea_max_v 2.66 V at ff_hot, 3.6 V, 125 C and ea_min_v 0.42 V at ss_cold, 2.2 V, -40 C, output error at most 0.15 %.
   * - 2
     - A loop break in series with the core's vout pin also opens the Miller loop through Cc and reads a false crossover.
     - serious
     - The divider top is its own pin, vsense. The loop bench injects between vout and vsense.
     - ``signoff sim signoff/snel.toml loop loop_fb --corner tt --at iload=1e-4,5e-3``: 65.6 and 83.0 deg at vsense against 67.8 and 85.7 deg with the break at the OTA input.
   * - 3
     - A strong-inversion input pair gives about 35 uS, so the crossover and PSRR at 10 kHz fall short at ss_cold.
     - serious
     - Pair and beta multiplier both in weak inversion, gm_a near 90 uS.
     - psrr row at ss_cold, 5 mA: 44.9 dB.
   * - 4
     - An offset budget that counts only the input pair lets the three OTA mirrors push the output error past 2 %.
     - serious
     - Every matched group sized for offset (pair 51 um2, NMOS mirrors 75 um2, PMOS mirror 24 um2).
     - vout_mismatch row, 20 samples at 2.2 and 3.6 V, -40 and 125 C: worst 0.60 %.
   * - 5
     - At ff_hot and 0.1 mA the output pole sits near 6 MHz, and an uncancelled fb pole with slow mirror poles leaves 42 to 44 deg.
     - serious
     - Cff of 0.5 pF across the upper divider half, crossover held at 2 to 3 MHz, mirror poles above 15 MHz.
     - phase_margin row at ff_hot, 0.1 mA: 57.8 deg.
   * - 6
     - A loop model of four singularities misses the fb pole, the mirror poles and C_ea, and reads 5 to 20 deg off the transistors.
     - serious
     - snel/model.py solves the three-node loop (ea, gate, vout) from the blocks' admittances, times the divider network and the OTA's mirror term, and still reports the four named singularities and their loop alone.
     - model bench in ``signoff run signoff/snel.toml`` at every corner, 0.1 and 5 mA (make model, doc/model.md): at most 0.36 deg from the extracted transistors, where the four singularities alone read 0.9 to 6.7 deg high. tests/test_model.py holds known one-, two- and three-pole loops.
   * - 7
     - The current-mirror OTA is off by (vin - ea - Vsg,diode) / A_ota, so a low OTA gain leaves the output 55 to 140 mV low at ss_cold, 2.2 V, 5 mA.
     - serious
     - Long-L output devices and a PMOS output mirror skewed by 1 % to balance near vin - ea = 1.4 V.
     - dc at ss_cold, 2.2 V, -40 C: 0.14 %. OTA gain from the ota block bench at ss_cold: 56.9 dB with its output 1.4 V below vin. The model, with the OTA's offset at the loop's own operating point, gives 0.145 % at ss_cold, 5 mA, against 0.144 % from the extracted transistors (doc/model.md).
   * - 8
     - A follower current of 120 uA cannot give 3 mS.
     - minor
     - gm_buf budgeted against the gate pole only. The follower is 200/0.5 um.
     - buffer block bench: gate pole 34 MHz at ff_hot, 41 MHz at tt.
   * - 9
     - Divider units of 30 um2 give a 0.29 % ratio spread at 3 sigma.
     - minor
     - 2 um wide rppd units, 10 kOhm each.
     - vout_mismatch row.
   * - 10
     - The ea conductance residual was left out of the PSRR estimate.
     - minor
     - Long L (5 um) on both NMOS mirror outputs. The 0.1 uS budget is not met with ea near 0.35 V (see ota-gain-at-low-ea.rst).
     - psrr row at ss_cold: 44.9 dB.
   * - 11
     - With the pair's n-well on vin the tail keeps only 0.43 V at 2.2 V.
     - minor
     - Pair n-well on its common source.
     - ota block bench at ss_cold: tail Vsd 0.83 V.
   * - 12
     - Quiescent current of the current-mirror OTA and a real follower exceeds the first estimate.
     - minor
     - Budget of 160 to 180 uA, follower at 110 uA.
     - iq row at tt: 150 uA.
   * - 13
     - Load step at the slow and hot crossing (2.2 V, 125 C) can approach 200 mV.
     - minor
     - Run the crossing once before the corners close.
     - ``signoff sim signoff/snel.toml step --corner ss_cold --at temp=125``: 79 mV under, 88 mV over, settled in 1.2 us.
   * - 14
     - A settling band around 1.2 V never closes on a design with a small static error.
     - minor
     - The step bench judges the 12 mV band around the level each edge settles to.
     - step bench and ``tests/test_measure.py``.
   * - 15
     - With no load the margin is thin.
     - minor
     - The loop bench prints pm_noload_deg, which is not judged.
     - loop row: 14.0 deg at ff_hot, 22.4 deg at tt, 27.9 deg at ss_cold.
   * - 16
     - Before the bias runs only capacitance holds the pass gate, so vout may overshoot at start-up.
     - serious
     - First closed without a fix from a run at tt only (1.245 V), which was wrong: the hot crossings reached 1.47 V (finding 20). ea and the gate are now held at vin until the bias runs.
     - startup_peak row at every corner (see 20).
   * - 17
     - PSRR at 1 MHz is about 8 dB in this architecture.
     - minor
     - None. The stretch row stays printed as missed.
     - psrr row: 7.1 dB at ss_cold (signoff/pending, psrr_1m).
   * - 18
     - The CPU estimate counted only one configuration.
     - minor
     - Plan for both configurations and the fault reruns.
     - The models configuration runs in about 20 s on 8 cores.
   * - 19
     - The extracted core is not held to the vout, phase-margin and PSRR rows. A drawn divider adding 0.2 pF at fb can cost about 6 deg at ff_hot and 0.1 mA while DRC, LVS and one extracted row still pass.
     - serious
     - signoff/snel.toml simulates snel_core from its extraction (layout key, ``parasitics = "c"``), so every row of the specification runs on the extracted core, and fb is drawn as a 3 um Metal2 strap between the divider and the OTA.
     - ``signoff run signoff/snel.toml``: its values table names the configured netlist for every row. phase_margin at ff_hot, 0.1 mA: 58.2 deg extracted against 57.8 deg on the first cut's schematic.
   * - 20
     - At ss, 125 C, with the input ramped to 3.6 V in 10 us and 0.1 mA of load, vout reached 1.47 V at 5.2 us, because Cc drags ea up with vout while the bias is still off. fs and sf at 125 C and 3.6 V reached 1.38 and 1.33 V.
     - serious
     - ea and the pass gate are held at vin by two small PMOS (xhold in snel_ota and snel_buffer) until the bias runs. Own row startup_peak, at most 1.32 V (see startup-overshoot.rst).
     - startup_peak at every corner, 2.2 and 3.6 V, -40 and 125 C, 0.1 and 5 mA: worst 1.247 V at ff_hot, -40 C, 3.6 V. At ss_cold with 125 C, 3.6 V, 0.1 mA: 1.232 V.
   * - 21
     - The bias's start-up gate lags vin in a 10 us ramp, so a hold driven from it releases late or never.
     - serious
     - The holds have their own control node, ready, pulled low by twelve 0.3/10 um hv NMOS in series with their gates on vin and pulled to vin by xmp_ready, a copy of the vbp unit (2.7 to 1 at ff, -40 C, 3.6 V).
     - startup bench at ss_cold with 125 C, 3.6 V, 0.1 mA prints the pass device's Vsg: 0.43 V where vin crosses 1.32 V and 0.011 V where it crosses 1.72 V. startup_time holds at every corner (at most 10.0 us).
   * - 22
     - The locked corners vary supply and temperature but not mixed process, so a hold that mends ss and ff alone would pass.
     - serious
     - Corners fs_hot and sf_hot (3.6 V, 125 C, typical passives) in signoff/snel.toml. Every row runs there.
     - startup_peak at fs_hot and sf_hot, 3.6 V, 125 C, 0.1 mA: 1.227 and 1.226 V.
   * - 23
     - Leakage of the hold into ea moves vout by about 22 mV per uA.
     - minor
     - The ea hold is a 1/1 um PMOS whose gate sits at vin once released.
     - dc at ff_hot, 3.6 V, 125 C with and without the hold, on the schematic: 0.06961 % against 0.06955 %, a shift under 1 uV, so the leakage is well under 1 nA.
   * - 24
     - signoff reports a missing .subckt snel_bias when snel_core is drawn and its children are not listed.
     - minor
     - signoff/core.toml lists the four children with ``layout = ""``.
     - ``signoff run signoff/core.toml``: LVS matches 68 devices and 6 ports.
   * - 25
     - LVS accepts sizes within 1 %, so it cannot see the 0.8 % skew of the OTA's output mirror.
     - minor
     - layout/ota.py reads the widths of xsource and xsource_diode from cells/snel_ota.sp and draws each finger at its own width.
     - The extraction of ``signoff run signoff/core.toml`` holds xsource's fingers at 5.95 um and the diode's at 6 um.
   * - 26
     - Under a layout fault a bench may probe only nets labelled in the top cell, and the startup and dc benches probe vres and ea.
     - minor
     - ea, fb, vbp and vres are labelled in the core's top cell. vres is also a net of snel_core now (a port of snel_bias), because signoff does not translate the schematic path of a net two levels down (xdut.xcore.xbias.vres) into the extracted netlist. The layout fault is aimed at the rules bench, which probes no net.
     - The layout fault's run in ``signoff run signoff/core.toml``, and startup_bias on the extracted core.
   * - 27
     - No GDS is committed, so on a clean clone every row of both configurations would fail as unable to run.
     - minor
     - make test, make typ and the sweeps depend on build/gds/snel_core.gds, which layout/core.py draws first.
     - .ci/run on a clean clone.
   * - 28
     - Wrong: an analog configuration was said to fail its lock check without a locked limits file of its own.
     - none
     - No lock file for the core. signoff/core.toml gives its extreme corners res, cap and hbt, as in the lock.
     - ``signoff run signoff/core.toml``: the lock check passes with the note that its limits are its own.
   * - 29
     - A code step from 1.5 to 0.9 V at 0.1 mA: the OTA slews its 10 uA into Cc and asks the pass device to shed current that it does not carry, so the pass device cuts off, ea winds up, and vout undershoots to about 0.74 V (hand estimate, tt).
     - serious
     - Break before make with a slow make. Each switch gate is pulled down at once by its NOR's pull-downs and pulled up through a current limit of 48 nA at tt into a 0.22 pF MOS capacitor, so fb walks to the new tap over a few microseconds. A trial on the schematic with fast switch gates undershot to 0.757 V at tt. The limits take their gate from a diode of their own (doc/bench-failures.rst).
     - code_change rows of ``signoff run signoff/snel.toml``, 1.5 to 0.9 V and back and 010 to 001 and back, 0.1 and 5 mA, every corner: undershoot at most 0.32 mV, overshoot at most 14.7 mV, settled within 1 % in at most 6.54 us.
   * - 30
     - The feed-forward filter lags any fast supply change, and the twin in weak inversion follows vin - v(filter) exponentially, so a fast droop could starve the buffer and pull the gate pole under the crossover. In the 10 us input ramp the filter lags by up to 1.4 V.
     - serious
     - A starvation keeper sinks 40 uA from the filter once a 1:50 sense copy of the twin falls under a third of its current, and a surplus keeper pulls the filter to the diode above four times its current. The surplus keeper also precharges the filter during start-up, because its sink is off until the bias runs. The transmission-gate precharge of the plan did not conduct at ss_cold and low vin and was removed (doc/feedforward-lag.rst).
     - ``signoff run signoff/snel.toml``: line_step_dev at most 184.4 mV (ss_cold, 5 mA) and line_step_settle at most 1.59 us (sf_hot, 5 mA) for 0.3 V and 1.4 V steps in 1 us; startup_time at most 12.8 us; psrr_1m_feedforward at least 34.6 dB (ff_hot, 0.1 mA).
   * - 31
     - At the 0.9 V code the feedback factor is 0.667, the crossover rises by a third, and a trial gave 44.9 deg at ff_hot, 0.1 mA, with Cc at 3.0 pF.
     - moderate
     - Cc of 3.6 pF and Cff of 1.0 pF. On the schematic at ff_hot, 0.1 mA, the 0.9 V code gave 43.4 deg with 3.0 pF, 49.4 deg with 3.6 pF and 51.0 deg with 3.8 pF, with Cff at 0.5 pF, and 52.3 deg with 3.6 pF and 1.0 pF. A larger Cc slows the line step at ss_cold: 143, 179 and 197 mV for 3.0, 3.6 and 3.8 pF on the schematic, and 205 mV for 3.8 pF extracted, over the 200 mV of line_step_dev. So 3.6 pF is kept and the larger Cff recovers the margin.
     - code_phase_margin at every code, corner and load: at least 51.3 deg (ff_hot, 0.1 mA, 0.9 V code). code_psrr_10k at every code: at least 43.7 dB (ss_cold, 1.5 V code). line_step_dev: at most 184.4 mV.
   * - 32
     - startup_peak at most 1.32 V fails by construction at the 1.385 and 1.5 V codes, and at 1.286 V with any overshoot above 34 mV.
     - moderate
     - The start-up peak is judged against each code's own level, at most 0.12 V above it, as at 1.2 V. startup_peak keeps its 1.32 V at the default code.
     - code_startup_peak at the 1.5 and 0.9 V codes, 2.2 and 3.6 V, 0.1 and 5 mA, every corner: at most 31.9 mV above the code. code_startup: within 2 % in at most 12.9 us.
   * - 33
     - The operating-point section claimed that the schematic converges directly at tt, -40 C, 2.2 V. It converges there only by dynamic gmin stepping, and every extracted run there needed ngspice's transient fallback.
     - moderate
     - The bisect found the bias pair's 32 parallel fingers, and then a sensitivity to Sparse's pivot thresholds. The pair now has eight wide fingers (40/2 um devices of two 20 um fingers), and every configuration sets pivtol=1e-18 and pivrel=1e-2 (doc/bench-failures.rst). Four attempts in all.
     - ``signoff run`` of every configuration: no run needs the fallback (none of the 880 ngspice logs of the clean-clone CI run that took 10 min 18 s, with the drawn blocks extracted, nor any of the 994 logs of the run with the current limit that took 16 min 14 s). make mc with the drawn blocks: none of 3230 runs needs it, and none is lost (doc/mismatch.md). Before the output select, make corners: none of 351 runs.
   * - 34
     - Each level detector pulls down in about 1 ns and rises on its 1 uA load in 24 to 36 ns, so a change from 010 to 001 passes through 011 (1.5 V) for that time.
     - moderate
     - Break before make. A switch takes several microseconds to make, so a code that lasts tens of nanoseconds between the two detectors' edges never closes its switch. No Schmitt stage is used.
     - code_change_overshoot of the 010 to 001 change and back, 0.1 and 5 mA, every corner: at most 14.7 mV above the higher of the two levels. vsel_threshold: 0.47 to 0.69 V on the schematics of the select block, its bias and the divider (signoff/pending).
   * - 35
     - A limit threshold copied from the bias spreads 2.05 to 1 from ss_cold to ff_hot (3.59 to 7.37 uA with rppd's corner taken out). With the replica's channel-length error (-10 % where the limit starts, +5 % in a short), its mismatch and the climb past the start of the limit, a limit of 7.5 mA at ss, -40 C, 2.2 V gives 21 to 21.5 mA into a short at ff, 125 C, 3.6 V.
     - serious
     - The threshold is three copies of a Vgs/R current over a 312 kOhm rppd plus 0.3 of a vbp unit. rppd's corner moves with the NMOS corner and the bias share cancels the fall of Vgs with temperature, so the reference spread 1.21 to 1 over the five process corners, -40 and 125 C and 2.2 and 3.6 V in a trial deck, where Vgs over rhigh spread 1.71 to 1. The injection gain of 4 holds the climb to 2.5 to 3.75 mA (doc/current-limit.rst).
     - ``signoff run signoff/snel.toml``, extracted: limit_current 9.50 to 11.4 mA at every corner, -40 and 125 C and the default, 0.9 and 1.5 V codes, and limit_current_mismatch at least 9.73 mA in 20 samples at tt; short_current at most 15.2 mA (ff_hot, 3.6 V, 125 C) and short_current_mismatch at most 14.4 mA; short_settle at most 0.56 us. The fault that shorts the reference resistor after two of its six segments is caught by short_current (23.6 to 41.4 mA).
   * - 36
     - A short removed at ff_hot with 0.1 mA left: the pass device still drives 15 to 20 mA into 50 pF, vout rises, Cc lifts ea, the follower cuts off and only the twin and Cgd lift the gate. A hand integration gave a first peak of 1.03 to 1.43 V above the code, and 225 to 300 mV for a removal over 1 us.
     - serious
     - A 10/0.5 um pull-up of the pass gate in snel_limit turns on when a 1:80 copy of the follower falls under a quarter of its current. It is held off unless the limit is on, because a fall of vin also cuts the follower off and a pull-up armed by the follower alone dipped vout by 250 mV in the line step at ss_cold. In the transistor simulation the gate follows vout through Cgd and the twin, so the overshoot is far smaller than the hand estimate, and removing the pull-up moved it by 0.2 mV at ff_hot on the schematic (doc/current-limit.rst).
     - ``signoff run signoff/snel.toml``, extracted: release_overshoot at most 59.4 mV (ff_hot, 0.1 mA left) and release_settle at most 1.37 us at every corner with 0.1 and 5 mA left; the 1 ns opening that the release bench prints rises at most 0.95 mV above the code. line_step_dev at most 187.6 mV (ss_cold, 5 mA). psrr_1m_feedforward at least 34.4 dB (ff_hot, 0.1 mA), and Iq at tt 167.9 uA, 6.3 uA above the macro without the limit.
   * - 38
     - The extracted pass device is 250 single-finger devices beside the core's 114, about three times the cost of a transient time point, while CI must stay under 15 minutes on 8 cores.
     - serious
     - signoff/snel.toml simulates the pass device from a netlist whose 250 extracted fingers are merged into one device with every extracted capacitance kept (snel/fingers.py, the ``extracted`` key, doc/macro.rst). The step deck at tt took 33.3 s with 250 single fingers and 12.6 s with one device. AC rows run at every code, transient rows only at the codes that their rows name.
     - The time that ``make test`` prints for each configuration. Before the current limit, the clean-clone CI run took 10 min 18 s (snel.toml 547 s). The current limit adds the limit and short rows and makes every regulator simulation slower, and signoff splits its jobs evenly between snel.toml's five faults, so the first run with it took 18 min 40 s. With two jobs more than the cores, the reference resistor in six segments in place of 25, the limit's mismatch at one temperature and a coarser limit sweep, the clean-clone runs took 13 min 32 s and, for the results table, 16 min 14 s on the shared machine (doc/bench-failures.rst), and a last run 17 min 12 s, so the 15 minutes are not held. No run needed the transient fallback (994 logs).
   * - 39
     - A 1 or 2 us input ramp to 3.3 V or more at 125 C can outrun the holds and let vout overshoot far above 1.32 V.
     - moderate
     - None. The datasheet rates the input ramp at 10 us or slower.
     - No row.
