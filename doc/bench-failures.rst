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

In 200-sample mismatch runs on the extracted core (make mc) at tt, -40 C and 2.2 V, about 1 % of the dc, loop and PSRR runs find no operating point. Newton iteration, gmin stepping and source stepping fail, and ngspice's transient fallback then stops with a step too small and a matrix full of nan. In most lost loop runs the loaded analysis has converged and printed its phase margin, and the second analysis, with the load sink off, is the one that fails. The schematic converged in every sample, by gmin stepping, and the same 20 samples that CI runs at the supply and temperature extremes converge on the extracted core too.

Each of these solver settings mended the failing decks that were kept and then lost other samples in the next 200-sample run, so none was kept:

- ``rshunt=1e12`` (1 TOhm from every node to ground), and ``gmin=1e-10``. Both also moved the output error, because the divider is sensitive to any added leakage (``gmin=1e-10`` moved it from 0.144 to 0.137 % at ss_cold, 2.2 V, -40 C).
- ``abstol=1e-14`` and ``pivrel=1e-5``, which change no model.
- Junction areas of the start-up stack segments set to the schematic's, in a trial deck.
- A transient operating point with the supplies ramped over 10 us (``optran 1 1 1 100n 20u 10u``). It mended the lost runs but left other runs of the same set in a state with vout at 0 V, so it is unsafe.

Both configurations keep the first cut's solver options. make mc lists every lost run in doc/mismatch.md, takes the figure of a lost run from its log where the bench printed it before the failure, and counts the samples that each statistic covers. The lost runs stand in signoff/pending as an open item. Note that the extracted core also reaches its operating point through ngspice's transient fallback in some runs at 2.2 V of make crossings and make corners, and signoff notes that for each bench. The figures of those runs (output error, loop gain, bias current) show the regulator running, and their neighbours at other loads and corners agree with them.
