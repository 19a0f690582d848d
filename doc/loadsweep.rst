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
10 uA    27.7      20.5
18.7 uA  50.4      45.3
35.1 uA  62.1      59.6
65.8 uA  67.2      65.4
123 uA   69.6      68.0
231 uA   70.9      69.3
433 uA   71.5      70.0
811 uA   71.7      70.3
1.52 mA  71.3      70.0
2.85 mA  70.1      68.8
5.34 mA  67.8      66.2
10 mA    63.7      61.4
=======  ========  =============

Summary
-------

=======  =================  ===========================
Corner   Worst margin       Lowest load with 45 degrees
=======  =================  ===========================
tt       27.7 deg at 10 uA  18.7 uA
ff_cold  20.5 deg at 10 uA  18.7 uA
=======  =================  ===========================

