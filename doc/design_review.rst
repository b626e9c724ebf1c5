SNEL design review
==================

The plan was reviewed before circuit work by reviewers who had only the specification and the plan. Finding 19 comes from a second reading of the plan. This table keeps each fault that held for the plan, how it was fixed, and the run that covers it. Every figure is a schematic figure. It comes from ``signoff run signoff/snel.toml`` (three corners, 20 mismatch samples at tt), from the block benches run as ``signoff sim signoff/snel.toml ota bias buffer --corner tt,ss_cold,ff_hot``, or from the ``signoff sim`` call named in the row.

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
     - The model is to solve the three-node loop times the divider network and the mirror term.
     - Open: the model is not built (signoff/pending, model_pm and loop-model).
   * - 7
     - The current-mirror OTA is off by (vin - ea - Vsg,diode) / A_ota, so a low OTA gain leaves the output 55 to 140 mV low at ss_cold, 2.2 V, 5 mA.
     - serious
     - Long-L output devices and a PMOS output mirror skewed by 1 % to balance near vin - ea = 1.4 V.
     - dc at ss_cold, 2.2 V, -40 C: 0.14 %. OTA gain from the ota block bench at ss_cold: 56.9 dB with its output 1.4 V below vin. The model does not print it yet.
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
     - minor
     - A gate pull-up was to be added if vout_peak_v exceeds 1.32 V. It does not, so none is fitted.
     - startup row: vout_peak_v at most 1.245 V, at tt, 3.6 V, 0.1 mA.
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
     - The analog configuration is to repeat vout, vout_mismatch, phase_margin and psrr_10k with the same limits, corners and loads, on benches that take snel_core from the extracted netlist.
     - Open: the core is not drawn yet (signoff/pending, extracted-rows).
