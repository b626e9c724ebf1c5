Start-up overshoot at the hot crossings
=======================================

With the input ramped from 0 to 3.6 V in 10 us and 0.1 mA of load, the first cut's output rose to 1.47 V at ss and 125 C, 5.2 us into the ramp. At fs and sf, 125 C and 3.6 V it reached 1.38 and 1.33 V. The three sign-off corners did not show it, because the tt run that closed the start-up review sees only 1.23 V.

Cause
-----

Before the bias carries current nothing drives the pass gate. Cc drags ea up with vout, the follower then holds the gate about 0.5 V under vin, and the 2.5 mm pass device, hot and in weak inversion, carries the light load. vout follows vin until the bias starts near vin = 1.9 V and the loop pulls it back. The bias's own start-up gate cannot end this sooner, because in a 10 us ramp it switches only when the kick comes.

Fix
---

ea and the pass gate are now held at vin until the bias runs. Two small PMOS holds (xhold in snel_ota and snel_buffer) are driven by the node ready in snel_bias. A stack of twelve 0.3/10 um hv NMOS with their gates on vin pulls ready low from vin near 1 V, and xmp_ready, a copy of the vbp unit, pulls it to vin once the bias runs. Checked on the schematic with a deck of the stack alone:

.. list-table::
   :header-rows: 1

   * - Case
     - Pull-down current
     - Against
   * - ff, -40 C, 3.6 V
     - 1.57 uA
     - xmp_ready's 4.3 uA (2.7 to 1)
   * - tt, 27 C, 3.3 V
     - 0.88 uA
     - the 1 uA allowance for supply current once released
   * - ss, -40 C, 1.3 V
     - 49 nA
     - about 7 nA of ramp coupling into ready (20 fF at 0.36 V/us)

The four-segment stack first tried drew 4.7 uA at ff, -40 C, 3.6 V, more than xmp_ready gives, so it would never have released. The peak is now held by the row startup_peak (at most 1.32 V) at every corner, including the project's own fs_hot and sf_hot corners. With the hold released, ``signoff sim signoff/snel.toml dc iq loop --corner ff_hot,tt --at vdd=3.6 --at temp=125`` moved the output error at ff_hot by 0.00006 % (under 1 uV, so the hold leaks well under 1 nA into ea), and the phase margin by under 0.01 deg. Supply current rose by 0.8 uA.
