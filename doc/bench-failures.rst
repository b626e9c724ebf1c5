Bench failures met during bring-up
==================================

Noise bench without an AC input
-------------------------------

The first noise bench stopped with "Noise input source vsupply has no AC value", and no noise plot was made. ngspice's noise analysis refers the output noise to an input source and needs an AC magnitude on it. The supply source in the noise bench now carries ``ac 1``.

Deck parameter in a control section
-----------------------------------

The buffer bench first swept ea up to ``{vdd}`` inside its ``.control`` section, and ngspice stopped with a syntax error at every corner. Deck parameters are not expanded in control sections. The sweep now ends at a fixed 3.6 V, the highest input, which is enough at every corner.
