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

At tt, -40 C and 2.2 V every run on the extracted core, the nominal one too, failed Newton iteration, gmin stepping and source stepping, and reached its operating point only through ngspice's transient fallback. The schematic at the same condition converged by dynamic gmin stepping. In the last make mc run, 3 of 200 loop runs and 3 of 200 PSRR runs at this condition found no operating point at all, because the transient fallback, which starts from the state that the failed source stepping left, stopped with a step too small and a matrix full of nan. In two of the three lost loop runs the loaded analysis had converged and printed its phase margin, and the second analysis, with the load sink off, is the one that failed. The 200 dc runs all converged.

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

A bisect over what the extraction changes at DC found the cause in the bias pair. The extraction turns each finger into a device of its own, so the wide side of the 1:4 pair, four 80/4 um devices of eight 10 um fingers each, became 32 single-finger devices in parallel between vbp and vres. In the failing deck at ss_cold, 5 mA, the extracted devices were replaced group by group with their schematic counterparts. Removing the ten dummies, giving the junction areas their computed values, removing the wire capacitors and setting pre_layout=1 each left the fallback in place. Merging the parallel fingers of the extraction removed it, and of all groups only the wide side of the pair mattered. With the wide side regrouped into K equal single-finger devices of 320/K um, K = 8 and 16 converged by dynamic gmin stepping and K = 24 and 32 did not. The 32 fingers each carry about 0.16 uA in deep weak inversion at -40 C, and gmin stepping does not bring that many parallel devices to the operating point.

The pair is now drawn in one row, W W U W W with a dummy at each end, and every device has four fingers of 20 um (schematic and layout alike), so the wide side extracts as 16 devices. W, L and the 1:4 ratio are unchanged, and so is the area of the pair. After the change, with the earlier buffer, the loop, psrr, step, noise and dc benches at ss_cold converged without the fallback in every run (18 runs), and ``signoff sim signoff/snel.toml loop psrr --corner tt --samples 200 --at vdd=2.2 --at temp=-40`` found every operating point without the fallback (404 runs). The solver options are unchanged.

Mirror fit of the loop model
----------------------------

The first model bench stopped at tt with "the mirror fit missed the OTA's transconductance by 4.4 % rms". The fit of the three mirror poles ran up to 300 MHz, where the OTA's feedthrough capacitance and its poles above the mirrors turn the transconductance's phase past -30 deg and its magnitude up again, which three poles cannot follow. The fit now stops at 50 MHz, about twenty times the crossover, and misses by about 2 % there. The phase-margin error of the model is at most 0.36 deg at every corner and load (doc/model.md).

Two drawings at once
--------------------

The first CI run with both circuit faults stopped with "the fault's build failed" for one of them. signoff builds the faults' GDS in parallel, and the kit's PCell library, on import, writes a preprocessed module under a fixed name in the temp folder and deletes it, so one build deleted the file of the other (FileNotFoundError on via_stack_code_pre.py). layout/parts.py now gives the library a temp folder of the process's own while it loads. The drawn core is unchanged (klayout's layout comparison), and six drawings started at once all finish.
