Output select bring-up
======================

Three faults came up while the output select, the 30-unit divider and the larger Cc went in. Each is fixed in the sources, and the runs named here are ``signoff run signoff/snel.toml`` and ``signoff run signoff/core.toml`` unless a row says otherwise.

Line step with Cc at 3.8 pF
---------------------------

With Cc raised from 3.0 to 3.8 pF for the 0.9 V code, line_step_dev rose from 151.9 to 205.0 mV at ss_cold, 5 mA, over its 200 mV. The worst edge is the drop of vin from 3.6 to 2.2 V in 1 us. The pass gate must follow vin down, so ea must fall by about the same 1.4 V, and the OTA slews it into Cc. On the schematic at ss_cold, 5 mA, the deviation was 143, 179 and 197 mV for 3.0, 3.6 and 3.8 pF.

Cc is now 3.6 pF, and Cff is raised from 0.5 to 1.0 pF, which gives the lead at the 0.9 V code back. On the schematic at ff_hot, 0.1 mA, the 0.9 V code has 52.3 deg with both against 49.4 deg with 3.6 pF and the old Cff. The extracted core gives line_step_dev 184.4 mV and code_phase_margin at least 51.6 deg.

fb on the gnd bus
-----------------

The first core with the new divider failed LVS with fb merged into gnd. The divider draws Cff's top plate stack, Metal2 to TopMetal1, on its bottom edge, and the core's Metal3 gnd bus along the bottom edge ran through the stack's Metal3 landing. A connectivity extraction of the metals alone, bisected over the shapes of the top cell, found the bus. The divider now sits 3.5 um above the core's bottom edge.

Stubs across the channel
------------------------

The tap pads of the select block and the divider do not line up, so each tap leaves the select block on a Metal2 stub, climbs a Metal3 column and enters the divider on a second stub. Where one net's left pad lies level with another net's right pad, the two stubs meet unless the first net's column lies west of the second's, and a fixed column order failed M2.b twice as the divider grew. core.py now orders the columns from the pad heights (channel_order), and raises where no order exists.
