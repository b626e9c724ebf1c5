OTA gain with ea near 0.35 V
============================

The error amplifier misses two of its own budgets when its output (ea) sits near 0.35 V. Its gain falls to 49.7 dB at tt and 46.8 dB at ff_hot against the 50 dB budget, and the output conductance residual of the PSRR path rises to about 0.2 uS against 0.1 uS. These figures come from bring-up decks of the OTA alone on the schematic, which are not part of the project.

Cause
-----

At 0.35 V the NMOS sink output is close to the edge of saturation, so its gds stays at 0.26 to 0.30 uS for any size that keeps the NMOS mirror pole above 15 MHz. A longer channel lowers gds, but the mirror pole falls faster. With 16/5.2 um devices the gain reached 50.0 dB at tt while the mirror poles at ff_hot dropped to 14.0 to 14.5 MHz.

Fix
---

None in the OTA. The mirror poles were kept, because they set the phase margin at ff_hot and 0.1 mA. In the regulator ea never goes that low: its lowest value is 0.42 V at ss_cold, 2.2 V, -40 C and 5 mA, and about 1.7 V at tt. The rows that depend on the gain hold there (output error 0.14 %, PSRR at 10 kHz 44.9 dB, both from ``signoff run signoff/snel.toml``, schematic). If a later change pushes ea lower, lower the Vsg of the follower or of the pass device before touching the mirrors.
