Drawn macro
===========

The macro snel is assembled by ``layout/macro.py`` from three drawn blocks: the core (``layout/core.py``), the pass device (``layout/pass_device.py``) and the output capacitor (``layout/cout.py``). ``make macro`` writes build/gds/snel.gds and its LEF, build/lef/snel.lef. Neither is committed. The figures on this page are from ``signoff run`` of signoff/macro.toml, pass.toml and cout.toml and are extracted figures unless a line says otherwise.

Floorplan
---------

The macro is 330.5 x 253.0 um (83,595 um2). The core sits at the bottom, the pass device above the core's gate pin, and the eight Cout plates over the pass device. Cout covers no part of the core, so the high-impedance nodes of the OTA, the bias and the divider see no plate. A 12 um gnd column runs up the left edge from the bottom edge to Cout's gnd pad, and a 1 um column at the right edge takes the core's vout (the bottom plate of Cc) up to the vout strap.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Drawn as
   * - snel_core
     - 315.5 x 113.0
     - unchanged, with its probe labels inside its own cell; the current limit (snel_limit) is its right-hand group
   * - snel_pass
     - 73.3 x 67.6
     - five rows of 50 fingers of 10 x 0.5 um in one n-well on vin, n-tap strips between the rows, a contacted gate bar above and below every row, a source band and a drain band on Metal3 and Metal4 over each row, and 12 um source and drain bars at the left and right edges; the current limit's replica is one more finger in the middle row, after its 26th, with its drain strip ended by a 0.48 um break in the diffusion and taken down to the bottom edge on Metal4 through a slit in the lower rows' bands
   * - snel_cout
     - 268.0 x 135.5
     - eight 64.5 um cap_cmim plates in a 4 x 2 array on one Metal5 sheet (gnd), the top plates tabbed onto a TopMetal1 trunk between the rows (vout)

Every port is labelled at the macro's edge, and the top cell holds no other label.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - vin
     - top, 12 um wide
     - Metal4
   * - vout
     - right, 12 um wide
     - Metal4
   * - gnd
     - bottom left, 12 um wide
     - Metal4
   * - vref, vsense
     - bottom
     - Metal4
   * - vsel0, vsel1, vsel2
     - left
     - Metal2

The vin, vout and gnd straps are 12 um of Metal4 (24 mA at the 2 mA/um of the kit's Process Specification, section 2.15 Maximum Current Densities). Inside the pass device the source and drain paths are about 0.18 Ohm each by hand (0.22 Ohm at the slow sheet limits), and the Kelvin sense removes their drop from the output.

The pass device's gate pad lies straight above the core's gate pin, so the gate wire between them is 5 um of Metal4, and the replica's pad lies 1.88 um beside it above the core's replica pin. Before the current limit was added, the extraction of the whole macro put 4 fF on the gate wire, 0.27 pF on the vout strap (0.5 % of Cout) and 0.22 pF on the vin strap beyond what the three blocks' own extractions hold; these were not measured again on the wider macro. cells/snel.sp therefore carries no estimated wire load, and signoff/macro.toml judges the loop on the whole extraction.

Views
-----

The LEF is written by Magic from the macro's GDS (``layout/lef.py``, ``lef write -hide``), class BLOCK. vin and gnd are power and ground pins, vout an output power pin, and the rest input pins. layout/lef.py fails when the LEF has any pin that is not a port. signoff/macro.toml checks the LEF against the layout.

cells/snel.sym is the xschem symbol and cells/snel.sv the SystemVerilog black box, both with the ports of ``.subckt snel`` in its order. tests/test_views.py netlists a schematic that places the symbol (tests/cases/snel_symbol) with xschem in batch mode and reads the black box with Yosys, and compares both pin orders with the subcircuit.

Simulation netlists
-------------------

signoff/snel.toml simulates snel_core and snel_cout from Magic's extractions and snel_pass from a netlist in which its 251 extracted single fingers are merged into two devices, the pass device and the replica (``snel/fingers.py``, set by the ``extracted`` key). The merged netlist keeps every extracted capacitance, and signoff checks that it matches the schematic.

The single fingers cost run time. The step deck at tt and the default code, run by hand in ngspice with the extracted core before the replica was added, took 33.3 s with the pass device written as 250 single fingers in Magic's form against 12.6 s with one device. The merged device gives the same drain current as Magic's 250 fingers to 2 ppm (tt, 5 mA).

Magic writes ``pre_layout=0`` on every device it extracts, which takes the gate fringe to the diffusion out of the kit's model, but it extracts no such fringe itself. The extracted pass device has 3.50 pF of gate capacitance at tt and 5 mA against 4.45 pF for the schematic, 21 % low, beyond the 10 % that the pass device may differ. The merged device keeps ``pre_layout=1``, which gives 4.87 pF (9.4 % above the schematic, because the wiring comes on top). That is the conservative side for the gate pole, and the figure that snel.toml simulates. signoff/macro.toml simulates Magic's own extraction with the low gate capacitance. The core's devices are extracted the same way, where the lost fringe is a few fF on nodes that carry picofarads.

Planted fault
-------------

tests/faults/cout_plate_off.patch leaves the top plate of one Cout plate off the vout trunk in the schematic and the layout alike, so LVS still matches. signoff/cout.toml catches it with cout_cap: 43.9 pF at tt against at least 49 pF.
