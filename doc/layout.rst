Layout of the core
==================

reedrail_core (the error amplifier with its adaptive bias and every compensation capacitor) is
drawn by the Magic Tcl scripts in layout/ from the device tables in xschem/tables/, so a change of
size redraws with no edit to the layout. ``make layout`` writes build/layout/reedrail_core.mag and
its GDS, and ``make layout-picture`` writes doc/layout.png from that GDS.

.. image:: layout.png

Floorplan
---------

The core is three cells stacked bottom to top, 2 um apart, with the columns of the shared nets on
the right. It measures 147.7 um by 129.8 um.

.. list-table::
   :header-rows: 1

   * - cell
     - script
     - devices
   * - reedrail_core_gm
     - layout/gm.tcl
     - common-gate cells, MHC and MHN, sinks, folded cascode and its mirrors, the gate capacitor MPG
   * - reedrail_core_control
     - layout/control.tcl
     - class-AB control, summing stage, step sense, droop pull-down and release pull-up
   * - reedrail_core_bias
     - layout/bias.tcl
     - adaptive bias and the eight MIM capacitors

Every device comes from Magic's own sky130 generator with the table's finger width, length and
finger count. layout/lib.tcl wires each device in the same way: gates on li to a met2 pad at its
left, drains to a met1 bar above, sources to one below. Devices stand in rows, and between rows a
channel holds one met3 track for each net, in an order written by hand. Every terminal reaches its
track on a met2 stub. A net shared between cells runs on a met4 column at a fixed x
(``::columnplan`` in lib.tcl), and the top script joins each column over the whole stack. The top
plates of the capacitors reach their columns on met5. One net inside a cell crosses a row the same
way: C16, from the drains of M16P in the channel below the GP detector row to the source of M16PC
in the channel above, on a short met4 column over M16PC. The supply columns are 1.6 um wide. Every
port is labelled on its column in the top cell. Taps stand among the devices of every row, so that
no diffusion lies more than 15 um from a tap of its substrate or well (the kit's latch-up rules
LU.2 and LU.3); a long device such as M16K or M15K has a tap beside it.

Matching
--------

* The gm row is mirrored about its centre tap, with MLA-sized dummies at both ends. The two
  fingers of MLA and of MLB stand in the order MLA MLB MLB MLA, so the GmL pair shares one
  centroid. MHA and MHB are single W=5, L=4 devices 28.6 um apart on either side, so the GmH pair
  is mirrored and not common-centroid, and a gradient across the row gives it an offset. MHC and
  MHN flank the centre tap.
* M1/M3 and M2/M4 are interdigitated, and M5/M6 interleaved by fingers (M5 M6 M6, tap, M5 M5 M6).
* MGN stands beside M15N, its only copy, and MGP between the fingers of M16P, with the cascode
  M16PC beside them. M16D stands
  inside M16, and M15D inside M15. M16K and M15K are copies of the bias lines and stand in the
  detector rows beside the devices they feed.
* The four Ma1 fingers sit together at the top edge, beside the pass device. CMP and CMN sit side
  by side.

Checks
------

The core has its own configuration, signoff/reedrail_core.toml (kind analog). It holds zero
errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the core,
core_phase_margin, at the five corners. Every configuration simulates the extracted core, with the
other blocks as schematics. In the extracted netlist a net inside a block has a flat name
(xerramp_sinkl), so the benches probe those names, and the load-step bench no longer reads the
drain currents of M15 and M16, because the extraction renumbers the devices.

The planted layout fault cq_on_vout_bus lines CQ up with the other capacitors. Its bottom plate
(Y5) then lands on the VOUT bus, which DRC accepts and LVS refuses.

Schematic against extracted core
--------------------------------

The kit's corner offsets follow the width of an instance, not the width of its fingers. A schematic
device of W=2 and four fingers reads 26% more current at ss and 18% less at ff than the four 0.5 um
fingers that the extraction gives, and 24 fingers of 1 um as one instance read 41% more at ss.
The schematics write multi-finger devices as one instance, so their corner figures are optimistic
at ss for narrow fingers. The extracted core is the one that sign-off judges. Design failures
records what the layout cost and how it was mended.
