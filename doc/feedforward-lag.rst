Lag of the feed-forward filter
==============================

The buffer's pull-up is a twin of the follower whose gate is taken from its diode through a 1 MOhm, 4 pF low-pass. Above the filter's 40 kHz corner the twin's gate stands still against gnd, so the twin injects its own gm times the ripple on vin into the pass gate and the gate follows vin. The same lag is a hazard for large and fast supply moves, because the twin runs in weak inversion and its current follows vin - v(filter) exponentially. The corner that make model fits to the buffer spans 20.8 kHz at ss_cold to 59.8 kHz at ff_hot, because rhigh moves by -2300 ppm/K and with its corner, so it passes the plan's 50 kHz at ff_hot. The PSRR rows at 10 kHz and 1 MHz are met at every corner regardless (doc/datasheet.md). The figures below come from ``signoff sim signoff/snel.toml line --schematic`` and ``startup --schematic`` at ss_cold, 5 mA, on trial cells of the buffer.

Starved twin on a falling supply
--------------------------------

Without a keeper, the 1.4 V fall of vin from 3.6 to 2.2 V in 1 us left the filter up to 1.4 V above its new level. The twin turned off, the follower carried the buffer's whole swing alone and the gate pole fell under the crossover. vout rang by up to 169 mV and took 16 us to settle within 1 %, against the project's 10 us.

A pair of antiparallel diode-connected PMOS devices across the filter resistor, which clamps the lag to about one threshold, cut the settling to 12.6 us at ss_cold, which is still too long, because the twin still sits a threshold away from its current.

Fix: a starvation keeper. A 1:50 sense copy of the twin, with its gate on the filter, is held against a sink of a third of its own current. Once the twin falls under a third of its current, the sense node falls and a PMOS switch pulls the filter down. A surplus keeper does the same for a rising supply at four times the twin's current, with an NMOS switch to the diode. Both switches are off at the operating point, so they take no part in the ripple path.

The starvation switch first pulled the filter to the diode. At ss_cold and 0.1 mA the 1.4 V fall then moved vout by 412 mV. The switch hung the 4 pF on the diode, whose own 5 uA slews it at 1.25 V/us, slower than the 1.4 V/us fall, so the twin still starved (0.12 V of source-gate voltage at the end of the fall, against 0.81 V at rest). The switch now sinks 40 uA, eight feed units, from the filter alone, which slews it at 10 V/us, and the diode keeps following vin. The line bench then gave a deviation of at most 160 mV and a settling time of at most 1.46 us at every corner of snel.toml and both loads, schematic (the earlier buffer without the feed-forward gave 152 mV at ss_cold).

Precharge through a transmission gate
-------------------------------------

The filter was first precharged to the diode by a transmission gate that ready held on during start-up. At ss_cold and low vin the gate did not conduct: at vin = 1.33 V the filter sat at 0.46 V while the diode sat at 0.62 V, because neither device of the gate had the headroom to turn on, and start-up took 13.9 us. The surplus keeper already precharges the filter, because its sink mirrors the bias copy and is off until the bias runs, which leaves its switch on. With the surplus keeper in the cell, the transmission gate changed the start-up time by less than 0.1 us, so it was removed. The start-up rows of the regulator are met without it (doc/datasheet.md).
