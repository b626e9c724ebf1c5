Late start of the bias loop
===========================

With the input ramped from 0 V in 10 us, the beta multiplier leaves its zero-current state only when vin reaches 1.6 to 1.9 V, although a slow DC sweep starts it near 1.1 V. The figures come from the bias block bench and from bring-up decks of the bias cell alone, on the schematic.

Cause
-----

The start-up gate is pulled high by a stack of long PMOS devices (0.3 by 120 um in all), which keeps the leftover current under 0.4 uA. While vin rises, that stack charges the start-up gate slowly, so the kick comes late in a fast ramp.

Fix
---

None was needed for the rows. The loop still settles within 8 us of the ramp's start, and the regulator meets start-up at every corner (at most 10.0 us against 50 us, ``signoff run signoff/snel.toml``, schematic). A 10 x 10 um cap_cmim from vin to the start-up gate moved the start to 1.0 to 1.2 V in a trial, but it was left out, because a fast edge on vin would couple through it and disturb the running loop.

The kit's PCell limits the hv PMOS length to 10 um, so the stack is now twelve 0.3/10 um devices in schematic and layout alike. The late kick is the reason why the start-up hold of the regulator has a control node of its own (see startup-overshoot.rst).
