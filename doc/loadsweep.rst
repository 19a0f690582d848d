Phase margin against load
=========================

Each point is one run of the stability testbench through
``signoff sim signoff/reedrail.toml stability``, with 100 pF on the rail and the load
stepped from 10 uA to 10 mA in twelve steps spaced evenly on a log scale.
The margin is the testbench's own pm_deg, and the table is written by ``tclsh tools/loadsweep.tcl``.
The runs report their netlists as: schematic of reedrail_bias, reedrail_refbuf, reedrail_core, reedrail_pass.

The specification asks for 45 degrees from 50 uA to 10 mA. The points below 50 uA
show how much load range is left under the lightest specified load.

Margins
-------

=======  ========  =============
Load     tt (deg)  ff_cold (deg)
=======  ========  =============
10 uA    29.9      21.7
18.7 uA  51.2      45.8
35.1 uA  62.2      59.6
65.8 uA  67.2      65.3
123 uA   69.6      67.9
231 uA   70.8      69.2
433 uA   71.4      69.9
811 uA   71.6      70.2
1.52 mA  71.2      69.9
2.85 mA  70.1      68.7
5.34 mA  67.8      66.1
10 mA    63.6      61.2
=======  ========  =============

Summary
-------

=======  =================  ===========================
Corner   Worst margin       Lowest load with 45 degrees
=======  =================  ===========================
tt       29.9 deg at 10 uA  18.7 uA
ff_cold  21.7 deg at 10 uA  18.7 uA
=======  =================  ===========================

