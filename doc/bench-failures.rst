Bench failures met during bring-up
==================================

Noise bench without an AC input
-------------------------------

The first noise bench stopped with "Noise input source vsupply has no AC value", and no noise plot was made. ngspice's noise analysis refers the output noise to an input source and needs an AC magnitude on it. The supply source in the noise bench now carries ``ac 1``.

Deck parameter in a control section
-----------------------------------

The buffer bench first swept ea up to ``{vdd}`` inside its ``.control`` section, and ngspice stopped with a syntax error at every corner. Deck parameters are not expanded in control sections. The sweep now ends at a fixed 3.6 V, the highest input, which is enough at every corner.

Probe inside a child of the extracted core
------------------------------------------

Once snel.toml simulated the extracted core, every start-up run stopped with "no such vector as branch_ua". The bench read the bias branch at ``v(xdut.xcore.xbias.vres)``, a net two levels down. The extraction is flat and names that net ``xbias_vres``, and signoff passed the schematic path through unchanged, so ngspice found no such node. Nets of snel_core itself, such as ea, were found. vres is now a port of snel_bias and a net of snel_core, so the bench reads ``v(xdut.xcore.vres)`` on the schematic and the extraction alike. It is also labelled in the core's top cell.

Operating point of the extracted core
-------------------------------------

At tt, -40 C and 2.2 V every run on the extracted core, the nominal one too, failed Newton iteration, gmin stepping and source stepping, and reached its operating point only through ngspice's transient fallback. The schematic at the same condition converged by dynamic gmin stepping. In the make mc run of that time, 3 of 200 loop runs and 3 of 200 PSRR runs at this condition found no operating point at all, because the transient fallback, which starts from the state that the failed source stepping left, stopped with a step too small and a matrix full of nan. In two of the three lost loop runs the loaded analysis had converged and printed its phase margin, and the second analysis, with the load sink off, is the one that failed. The 200 dc runs all converged.

Each of these solver settings mended the failing decks that were kept and then lost other samples of the next 200-sample run, so none was kept:

- ``rshunt=1e12`` (1 TOhm from every node to ground), and ``gmin=1e-10``. Both also moved the output error, because the divider is sensitive to any added leakage (``gmin=1e-10`` moved it from 0.144 to 0.137 % at ss_cold, 2.2 V, -40 C).
- ``abstol=1e-14`` and ``pivrel=1e-5``, which change no model.
- Junction areas of the start-up stack segments set to the schematic's, in a trial deck.
- A transient operating point with the supplies ramped over 10 us (``optran 1 1 1 100n 20u 10u``). It mended the lost runs but left other runs of the same set in a state with vout at 0 V, so it is unsafe.

None of these later attempts holds either:

- ``optran 1 0 0 100n 10u 0`` (Newton, then the transient without stepping): every one of the 200 loop runs at 0.1 mA failed.
- ``optran 0 0 0 100n 10u 0`` (the transient alone, from zero): 2 of the same 200 runs failed.
- A ``.nodeset`` from the converged solution lets Newton converge directly, and the set can be cut to vin, vout, vbp and the sink's gate. A guess that is 50 mV off on vbp or 150 mV off on the sink's gate no longer converges, so no nodeset holds over corners, loads and samples.

The floating nets of the extraction, which are the rppd bodies (net_*_26 in the divider, four more in the bias, each with about 16 fF to the substrate and a 1e15 Ohm tie), are not the cause: with a 1 GOhm tie in place of 1e15 Ohm the nominal deck failed in the same way. They also show that the body capacitance is not counted twice, because the kit's rppd subcircuit (postsim=0, as extracted) holds it from the resistor's ends to its bulk, and the extraction hangs its own copy on a net that touches neither terminal.

Cause and fix
~~~~~~~~~~~~~

A bisect over what the extraction changes at DC pointed at the bias pair first. The extraction turns each finger into a device of its own, so the wide side of the 1:4 pair, four 80/4 um devices of eight 10 um fingers each, became 32 single-finger devices in parallel between vbp and vres. In the failing deck at ss_cold, 5 mA, the extracted devices were replaced group by group with their schematic counterparts. Removing the ten dummies, giving the junction areas their computed values, removing the wire capacitors and setting pre_layout=1 each left the fallback in place. Merging the parallel fingers of the extraction removed it, and of all groups only the wide side of the pair mattered. With the wide side regrouped into K equal single-finger devices of 320/K um, K = 8 and 16 converged by dynamic gmin stepping and K = 24 and 32 did not.

These attempts followed, each judged on the extracted core:

1. The pair was drawn in one row, W W U W W with a dummy at each end, with four 20 um fingers a device, so the wide side extracted as 16 devices. With the buffer of that time every bench at ss_cold and 404 loop and PSRR runs at tt, -40 C, 2.2 V of 200 mismatch samples converged without the fallback. Once the feed-forward buffer was drawn, every loop, PSRR and dc run at ss_cold needed the fallback again, and K = 12 and 16 failed where K = 8 passed.
2. The pair's W and L were halved (40/2 um, two 20 um fingers a device, the same W/L, so the bias current moved by 3 %), and the wide side extracts as eight devices. Every bench at ss_cold then converged without the fallback, but 9 of 201 dc runs of 200 mismatch samples at tt, -40 C, 2.2 V still needed it, and one dc run of ``signoff run signoff/snel.toml`` (sf_hot, 27 C, 3.6 V) found no operating point at all.
3. Sparse's absolute pivot threshold was lowered from 1e-13 to 1e-18 (``pivtol=1e-18``). The failing sf_hot deck printed "singular matrix" for series nodes of the divider before it fell back, so Sparse was refusing pivots that are small but real. The ten failing decks of attempt 2 all converged with it, to the same output error as their fallback runs, and the next ``signoff run`` of both configurations needed the fallback in none of its 250 runs. make mc still needed it in 7 of 3030 runs, and 4 of them found no operating point (one PSRR run at 27 C, 3.3 V, and three loop runs at -40 C, 3.6 V). Those decks printed "singular matrix" at a series node of the rhigh filter.
4. Sparse's relative pivot threshold was raised from 1e-3 to 1e-2 (``pivrel=1e-2``) beside the lower absolute one, so each pivot is at least a hundredth of the largest entry of its column. All 17 failing decks of attempts 2 and 3 converged without the fallback. KLU converged the same 17 decks too, but the kit's set-up turns KLU off and the noise benches need Sparse. gminsteps=100 mended none of them and gmin=1e-11 two.

The result depends on the matrix and its ordering: in one failing deck, removing the wire capacitors on the resistor body nets, which carry nothing at DC but change the sparse pattern, also removed the fallback. That is why a finger count alone did not hold, and why the pair's eight wide fingers and both pivot thresholds are kept together, in the [spice] options of every configuration (signoff/common/spice.toml). With them, ``signoff run`` of both configurations needed the fallback in none of its 250 runs and make corners in none of its 351. make mc still needed it in 4 of 3030 runs, and one of them, a loop run at tt, -40 C, 3.6 V (sample 160), found no operating point. Those decks again print "singular matrix" at series nodes of the divider and the filter, so the resistor chains are where Newton iteration loses its way. The count stood open in signoff/pending until the macro was drawn. make mc with the drawn pass device and Cout extracted, the output select in the core and vntol=1e-7 needed the fallback in none of its 3230 runs, and every run gave its figures (doc/mismatch.md).

Mirror fit of the loop model
----------------------------

The first model bench stopped at tt with "the mirror fit missed the OTA's transconductance by 4.4 % rms". The fit of the three mirror poles ran up to 300 MHz, where the OTA's feedthrough capacitance and its poles above the mirrors turn the transconductance's phase past -30 deg and its magnitude up again, which three poles cannot follow. The fit now stops at 50 MHz, about twenty times the crossover, and misses by about 2 % there. The phase-margin error of the model is at most 0.36 deg at every corner and load (doc/model.md).

Two drawings at once
--------------------

The first CI run with both circuit faults stopped with "the fault's build failed" for one of them. signoff builds the faults' GDS in parallel, and the kit's PCell library, on import, writes a preprocessed module under a fixed name in the temp folder and deletes it, so one build deleted the file of the other (FileNotFoundError on via_stack_code_pre.py). layout/parts.py now gives the library a temp folder of the process's own while it loads. The drawn core is unchanged (klayout's layout comparison), and six drawings started at once all finish.

Gate filter in the loop model
-----------------------------

The first model of the feed-forward put the gate filter's high-pass on the buffer's supply entry alone, and the model's PSRR at 1 MHz missed the transistors' by 3.8 dB at ss_cold, 5 mA, and 4.9 dB at 0.1 mA, over the 3 dB of model_psrr. The pass gate's node couples into the filter through the twin's gate-drain capacitance too, so the buffer's out-to-out entry also steps up across the filter's corner, by about 0.75 %. Near the cancellation of the supply path that step is larger than what is left of the ripple. Both entries of the buffer's out row now share one fitted corner, held to 0.1 % rms, and model_psrr is at most 1.1 dB (doc/model.md).

Bias ring narrower than the straps above it
-------------------------------------------

When the bias pair was halved, its row shrank from 104 to 37 um, and the p-tap ring around it shrank with it. ``signoff run signoff/core.toml`` then stopped with vin and gnd shorted, because one of the two Metal1 straps that tie the upper p-tap ring down across the channel follows the pair ring's right side. At x = 38 um it rose into the bottom bar of the vin n-well ring of the mirror and the pull stack, instead of the upper p-tap ring at 62 to 108 um. The pair's ring now reaches the upper ring's right side, which layout/bias.py takes from the upper ring once it is placed.

Stack nodes of the decoder
--------------------------

With the output select in the core, a DC sweep of one vsel pin through the whole regulator stopped at 0.603 V at tt ("trouble with node vin"), after Newton iteration, gmin stepping, source stepping and the transient fallback had all failed. The select block alone, with the bias block feeding its vbp, swept through the same point without trouble. Removing decoder slices one at a time showed that slices 17, 18 and 20 were needed for the failure. In each of them the pull-up gated by bit2_b is off, so the node above it sits between two off devices once the pull-up gated by bit1 turns off too. The 1e14 Ohm shunt that the configurations then had does not hold such a node, and 1e13 to 1e10 Ohm all converged, so every configuration now ties every node to ground through 1e12 Ohm (``rshunt=1e12``, in signoff/common/spice.toml). An earlier trial of this shunt, before the output select, is recorded under "Operating point of the extracted core".

Slow ramp on a vsel pin
-----------------------

The first detector bench ramped one vsel pin from 0 to 1.2 V and back over 1 ms each way in the whole regulator (schematic), and read the pin's level where vout crossed halfway between the two codes. In 9 of its 15 runs ngspice stopped with "timestep too small" as the detector's bit crossed. In the whole regulator no solver setting helped: the shunt (1e11 to 1e14 Ohm or none), trap, gear with maxord 2, reltol 1e-3, a larger abstol, itl4=100, gmin=1e-10, KLU, an ideal capacitor in place of each MOS capacitor and a softer input supply all stopped at the same point of the run at tt. That run converged once the detector loads and the decoder's current limits took their gate from an ideal copy of vbp, so the shared gate line was the path.

The current limits now take their gate from a diode of their own (limit_bias), fed from one copy of vbp, and the detector loads stay on vbp. The same ramp then converged in 14 of 15 runs, and an extracted start-up run at fs_hot, 3.6 V, 0.1 mA, which had stopped in the same way at 4.2 us into the input ramp, converged too in a copy of its netlist with the same change. A second such line for the detector loads moved the failures to other runs (3 of 15) and was not kept.

On the select block with its bias alone, the failure that is left follows Sparse's relative pivot threshold: the ramp converges with ngspice's default of 1e-3 and stops with the 1e-2 that the extracted core needs (see "Operating point of the extracted core"). With slices 14, 16, 17 and 18 all in place it stops, and with any one of them removed it converges, so it is the size of the decoder's matrix, not one device. Three attempts are recorded here: the ramp through the regulator, the same ramp with the local limit line, and a DC sweep through the regulator, which lost one run and read a rising threshold of 0.30 V where the falling one was 0.60 V, a wrong branch of the operating point. The detector bench therefore sweeps the pin at DC, up and then down, on the select block with its bias and the divider, and reads the pin's level where the detector's bit crosses half of vin. Those are schematic figures. The row stands open in signoff/pending until it runs in the extracted regulator.

Start-up of the planted start fault with the drawn blocks
----------------------------------------------------------

Once snel.toml simulated the drawn pass device and Cout, the planted fault with the start device's gate on gnd was no longer caught. Its start-up run at tt, 2.2 V, 0.1 mA stopped at 8.49 us with "timestep too small, trouble with node vin", where the bias starts from leakage and the pass device turns on hard into Cout. signoff takes a run that stops as no catch, although the two runs at ss_cold, 2.2 V still read 8.8e-6 uA. The unfaulted start-up runs all finished.

The stop is a narrow one. Each small change to the netlist let the run finish (the substrate tie of Cout at 1 Ohm instead of 1 mOhm, the pass device with pre_layout=0, its wiring capacitance left out), and so did chgtol=1e-16 or trtol=5. Newton iteration limits (itl4 of 40 and 100) and abstol=1e-14 did not help. Every configuration now sets vntol=1e-7 (signoff/common/spice.toml), a tenth of ngspice's default voltage tolerance, which lets all 20 start-up runs of the fault finish in a copy of their decks. The unfaulted run at the same condition took 8.4 and 9.4 s with it against 7.9 and 9.1 s without.

Debug probes on the extracted core
----------------------------------

The release bench first wrote the limit's inner nets (``xdut.xcore.xlimit.lift`` and others) for the design work, and every run on the extracted core stopped with "no such vector", because the extraction is flat. The probes were taken out of the bench, and the inner nets are read only in trial decks on the schematic.

CI time with the current limit
------------------------------

The first clean-clone run of ``.ci/run`` with the current limit took 18 min 40 s against the 15 minutes that CI must stay under. Two causes were found. signoff gives each planted fault of a configuration an equal share of its jobs (``-j`` divided by the number of faults), so with five faults in snel.toml and one job a core each fault ran on one core, and the decoder fault's 160 dc runs alone took 453 s. And every regulator simulation ran slower, because each extracted rppd is a device of its own: on the schematic, start-up at tt took 5.1 s with the reference resistor as 25 segments and 4.2 s with one. make test now runs each configuration with two jobs more than the cores (one job less than two a core slowed the rows from 584 to 719 s), and the resistor is drawn as six segments of 100 um.
