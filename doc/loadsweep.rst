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
10 uA    -43.0     -45.8
18.7 uA  65.2      62.5
35.1 uA  68.6      67.2
65.8 uA  69.9      68.8
123 uA   70.3      69.5
231 uA   70.4      69.7
433 uA   70.2      69.6
811 uA   69.7      69.3
1.52 mA  69.0      68.6
2.85 mA  68.0      67.5
5.34 mA  66.8      66.0
10 mA    65.1      64.2
=======  ========  =============

Summary
-------

=======  ==================  ===========================
Corner   Worst margin        Lowest load with 45 degrees
=======  ==================  ===========================
tt       -43.0 deg at 10 uA  18.7 uA
ff_cold  -45.8 deg at 10 uA  18.7 uA
=======  ==================  ===========================

