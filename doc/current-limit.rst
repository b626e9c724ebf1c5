Current limit
=============

The pass device carries a replica, one more 10 x 0.5 um finger drawn in the middle row of the array, with its gate on the pass gate and its source on vin, so it carries 1/250 of the pass current. Its drain (the net replica) is a port of snel_pass and of snel_core, and it feeds an NMOS diode in snel_limit. A copy of a quarter of the replica current is compared at the node compare with a threshold of about 10 uA at tt. While the copy is under the threshold, the threshold devices hold compare near vin and the injection device is off. Once the copy exceeds it, the excess flows in a PMOS diode, and four times the excess is injected into ea. That lifts ea against the OTA and the pass gate follows through the buffer, so the output current is held. Because the injection lands on ea, the OTA's tail cannot override it and Cc compensates the limit loop as it does the regulation loop.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - replica ratio
     - 1:250, one pass finger
   * - sense mirror
     - 4:1 (four 5 um fingers against one)
   * - threshold at compare
     - 10 uA at tt, three Vgs/R currents and 0.3 of a vbp unit
   * - injection gain
     - 4
   * - pass current at the start of the limit
     - about 250 x 4 x 10 uA, less the replica's channel-length error

Threshold
---------

The threshold is three copies of a Vgs/R current plus 0.3 of a vbp unit. The Vgs/R loop puts the gate-source voltage of a dense NMOS (1/2 um) across a 312 kOhm rppd (0.5 x 600 um, drawn as six segments of 100 um), and a kick of a quarter of a vbp unit into that NMOS starts it once the bias runs. Vgs falls with temperature, while the bias copy, which is PTAT over rppd, rises with it, and 0.3 of a unit cancels the fall. Both parts are divided by rppd, whose corner moves with the NMOS corner in every corner of the configuration (wcs with ss, bcs with ff), so the process spread partly cancels too. A copy of vbp alone spreads 2.07 to 1 from ss_cold to ff_hot, which the window of 7.5 to 20 mA cannot take.

Short and release
-----------------

Into a hard short the OTA pulls ea down with its whole tail, 10 uA at tt and 15 uA at ff_hot, and the excess must match it. At an injection gain of 4 the copy must therefore exceed the threshold by 2.5 to 3.75 uA, so the short draws about 2.5 to 3.75 mA more than the start of the limit. The replica sees vin less the NMOS diode's Vgs across it, and the pass device vin less vout. The replica therefore reads high near the regulated output and low in a short.

When a short opens, the pass device still drives the limit current into 50 pF and vout rises, Cc lifts ea, and the buffer's follower can cut off, which leaves the pass gate to the twin's 100 uA. A pull-up in snel_limit then lifts the gate. A 1:80 copy of the follower (its gate on ea, its source on the gate) feeds an NMOS mirror against a sixteenth of a vbp unit. Once the copy falls under a quarter of its current, trip rises, an NMOS inverter pulls lift low, and a 10/0.5 um PMOS lifts the gate with about 2 mA. lift is held at vin by a PMOS whose gate (limited) rises only while the limit is on, so the pull-up can act only after a short or an overload. At rest trip sits at gnd, limited at gnd and lift at vin, so the pull-up is off and the feed-forward keeps its figures.

Failures on the way
-------------------

The figures of this section are from ``signoff sim signoff/snel.toml ... --schematic`` runs on trial cells unless a bullet says extracted, and from a trial deck of the reference alone over the five process corners at -40 and 125 C and 2.2 and 3.6 V.

- **Threshold over rhigh.** Vgs over a 60 um rhigh first gave 2.48 to 4.24 uA over the corners (1.71 to 1), because rhigh's own corners span 1020 to 1700 Ohm per square. Over rppd (234 to 286 Ohm per square) with a denser NMOS it gave 2.59 to 3.13 uA (1.21 to 1), and with the bias share the limit spread 9.2 to 10.6 mA over every corner, temperature and code.
- **Net name shared with the buffer.** The pull-up was first drawn into snel_buffer with its gate on a net named pull, which the starvation keeper already used. The pull-up was then on at rest: the follower's Vsg rose to 1.29 V, the pass gate could not fall under 1.29 V at ss_cold and 2.2 V, the short drew about 2.5 mA and the regulator settled at 0.13 V with 5 mA. The net is now lift, and the pull-up lives in snel_limit, where it has nets of its own.
- **Sensing in the follower's drain.** A diode in the follower's drain, mirrored to the trip node, cost 4 dB of the rejection at 1 MHz at ss_cold and 5 mA (43.6 to 39.5 dB), because it moves the follower's drain away from gnd. A 1:40 copy of the follower beside it cost 2.7 dB and the 1:80 copy 1.4 dB (42.2 dB), so the copy is 1:80.
- **Pull-up armed by a fall of vin.** With trip alone arming the pull-up, the line step's fall from 3.6 to 2.2 V in 1 us at ss_cold and 5 mA dipped vout by 250 mV (line_step_dev at most 200 mV, extracted). The pass device's Cgs drags the gate down with vin, the follower cuts off, and the pull-up then lifted the gate against the regulation. lift is now held at vin unless limited is high, and the same step gives 178 mV on the schematic, as before the current limit.
- **The pull-up changes no release figure.** With 1 us edges the follower stays above a quarter of its current, and the overshoot moves by 0.2 mV when the pull-up is removed (45.8 mV drawn and 45.6 mV removed at ff_hot, 0.1 mA left, schematic). In a 1 ns opening at sf_hot the pull-up fires and lifts the gate to within 0.1 V of vin in about 20 ns, and vout rises at most 0.8 mV above its code either way. The gate rises with vout through the pass device's Cgd and the twin, so the first peak of 1.03 to 1.43 V that a hand integration gave does not occur. The pull-up is kept, as row 36 of doc/design_review.rst asks, for loads that open faster than the bench's switch.
- **Reference that snapped on late.** With the resistor in six segments and a kick of an eighth of a vbp unit, the reference started by itself late in the 2.2 V input ramp, and two start-up runs of the extracted regulator at 0.1 mA (fs_hot, and tt at the 0.9 V code) stopped with ngspice's "timestep too small" near vin = 1.3 V. The same decks ran with a smaller time step or a tighter tolerance, so the fault lay in the solver's step control at the snap. A kick of a quarter of a unit starts the reference with the bias, and none of the 100 start-up runs of snel.toml stopped (``signoff sim signoff/snel.toml startup --samples 0``).
