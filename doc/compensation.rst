Compensation
============

The loop is the three-stage regulator of "A Low-Power High-Gain Low-Dropout Regulator
for Implantable Biomedical Applications" (Boanloo and Yavari, Section 2.2). The first
stage is the pair of common-gate Gm cells with the folded cascode, whose output V1 is a
high-impedance node. The second stage is the class-AB summing stage that drives VG, and the
pass device is the third. Every compensation capacitor is in reedrail_erramp on
cap_mim_m3_1, so reedrail_pass holds only the pass device and its wire loads.

.. list-table::
   :header-rows: 1

   * - capacitor
     - from, to
     - value
     - role
   * - CM
     - VOUT, V1
     - 1.00 pF
     - outer Miller
   * - CGD
     - VG, VOUT
     - 1.20 pF
     - inner Miller across the pass device
   * - CA
     - VOUT, FP (source of cascode M8)
     - 0.10 pF
     - cascode compensation through the current buffer gma
   * - CB
     - VOUT, FN (source of cascode M9)
     - 0.10 pF
     - cascode compensation through the current buffer gmb
   * - CQ
     - VG, Y5 (source of cascode M7)
     - 0.05 pF
     - Q reduction through the current buffer gmf and the M5/M6 mirror

The sum is 2.45 pF. With the reference buffer's 0.3 pF the total is 2.75 pF against the
3 pF budget. The coupling capacitors of M15 and M16 (50 fF each) are not counted, and
with them the sum is 2.85 pF.

The second stage is non-inverting, so CM and the two cascode capacitors are negative
feedback through V1 to VG to VOUT. CQ must reach V1 inverted, which is why it enters at the
diode side of the M5/M6 mirror and not at a cascode source.

Why the loop is a nested Miller loop
------------------------------------

In the first cut (CM 0.5 pF, CA and CB 0.4 pF, CQ 0.6 pF, CGD 0.4 pF) the loop was unstable
at 50 uA with 100 pF. The stability bench, which breaks only the global loop, showed two
resonances above 0 dB.

* Near 1.6 MHz the local Miller loop (V1, VG, VOUT and back through CM) is a double
  integrator. Its damping in equation 1 is CQ CL/((2Ca + CM) gmp), but the current buffers
  that carry CA, CB and CQ run at 50 nA (gm about 0.83 uS), so above gma/Ca (0.33 MHz) the
  cascode capacitors feed V1 a resistive current and add lag instead of lead. At 1.6 MHz
  the 0.4 pF of CA also shunts most of the mirrored CQ current away from M8.
* Near 3.2 to 4.2 MHz the Q-reduction path rings on its own. CQ, M7, the M5/M6 mirror, M8
  and the summing stage form a local loop through five nodes at 50 nA. Removing CQ alone
  removed this resonance.

Faster buffers do not cure either. Buffers ten times faster in the small-signal model of
equation 1 (with CQ included in C2, because Y5 is a virtual ground) still left the pair at
a damping factor of about 0.2, and in the circuit an extra 200 nA through M7, M8 and M9
starved the class-AB floating pair and put M8 at the edge of saturation.

The design therefore takes its damping from CGD, the inner Miller capacitor of a nested
Miller loop, and keeps CA, CB and CQ small enough that their slow buffers cannot add lag.
CQ stays in the circuit at 50 fF. At 0.2 pF its local loop rang near 4 MHz at 50 uA, and at
0.1 pF near 16 MHz at 10 mA with 0 pF (51 degrees).

Arithmetic at 50 uA and 100 pF
------------------------------

The values are taken at tt, 50 uA, from the operating point of the stability deck
(gm2 = gm11 + gm12 = 4.8 + 6.4 uS) and from benches/kit_gm.sp (gmp, gm1).

* GBW = gm1/(2 pi (CM + 2Ca)) = 2.0 uS/(2 pi x 1.2 pF) = 0.27 MHz. The stability bench
  reads the first crossing at 0.39 MHz, because V1 also sees the capacitive divider of
  CM and its own parasitics.
* The inner pair has w0 = sqrt(gm2 gmp/(CGD CL)) = sqrt(11.3 uS x 0.75 mS/(1.2 pF x
  100 pF)), or 1.3 MHz, five times the GBW.
* Its damping is 0.5 sqrt(CGD gmp/(gm2 CL)) = 0.5 sqrt(1.2 pF x 0.75 mS/(11.3 uS x
  100 pF)) = 0.45.
* The damping term of equation 1 that CQ supplies, CQ CL/((2Ca + CM) gmp), is now 5.6 ns
  and does not matter. The Routh condition on the cubic term is no longer needed, since
  the non-dominant pair is set by CGD and gm2.

At 10 mA gmp rises to 51 mS and the inner pair splits into two real poles, as equation 1
predicts for heavy load.

Transconductances
-----------------

All values come from benches/kit_gm.sp, a DC sweep of the kit devices in which gm is the
slope of the drain current.

.. list-table::
   :header-rows: 1

   * - quantity
     - device and point
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
   * - gmp
     - pass, 50 uA
     - 0.74 mS
     - 0.64 mS
     - 0.62 mS
     - 0.89 mS
   * - I/gmp
     - pass, 50 uA
     - 67 mV
     - 78 mV
     - 80 mV
     - 56 mV
   * - gmp
     - pass, 10 mA
     - 51 mS
     - 36 mS
     - 46 mS
     - 46 mS
   * - gm
     - Gm cell output, 100 nA
     - 1.73 uS
     - 1.56 uS
     - 1.57 uS
     - 1.91 uS
   * - gm
     - Gm cell output, 600 nA
     - 7.3 uS
     - 6.4 uS
     - 6.5 uS
     - 8.2 uS
   * - gm13, gm14
     - summing drivers, 60 and 70 nA
     - 0.97, 1.67 uS
     - 0.91, 1.44 uS
     - 0.89, 1.45 uS
     - 1.07, 1.86 uS
   * - gmf, gma
     - cascodes M7 and M8, 50 nA
     - 0.85 uS
     - 0.75 uS
     - 0.76 uS
     - 0.98 uS

At 50 uA and 85 C the pass device sits at I/gmp of about 80 mV, not the weak-inversion
n UT of 40 mV, so gmp is 0.62 mS rather than 1.2 mS.

Measured phase margin
---------------------

Every figure below is from the stability bench through the sign-off command on the
schematic, one corner at a time
(``signoff sim signoff/reedrail.toml stability --corner CORNER --samples 0 -j 2``). The
table gives the phase margin and, in brackets, the first unity crossing. Every point has a
single crossing.

.. list-table::
   :header-rows: 1

   * - load, CL
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 50 uA, 0 pF
     - 99 deg (0.34 MHz)
     - 96 deg (0.23 MHz)
     - 98 deg (0.28 MHz)
     - 98 deg (0.45 MHz)
     - 98 deg (0.54 MHz)
   * - 50 uA, 100 pF
     - 95 deg (0.39 MHz)
     - 94 deg (0.25 MHz)
     - 94 deg (0.32 MHz)
     - 91 deg (0.53 MHz)
     - 70 deg (0.88 MHz)
   * - 10 mA, 0 pF
     - 91 deg (0.91 MHz)
     - 83 deg (0.67 MHz)
     - 83 deg (0.65 MHz)
     - 90 deg (1.13 MHz)
     - 90 deg (1.07 MHz)
   * - 10 mA, 100 pF
     - 91 deg (0.91 MHz)
     - 83 deg (0.67 MHz)
     - 83 deg (0.65 MHz)
     - 90 deg (1.13 MHz)
     - 90 deg (1.08 MHz)

At tt with 1.5 V input (``--at vdd=1.5``) the margins are 96, 90, 81 and 81 degrees in
the same order.

Large-signal limit cycle at light load
--------------------------------------

The small-signal loop is stable, but at 50 uA with 100 pF a large disturbance starts a
limit cycle of about 250 mV peak to peak near 1.2 MHz. From the DC point a 10 uA load kick
settles, and a 200 uA kick of 2 us does not. The regulation bench reaches the cycle from
power-up at some corners (vout_ripple_mv, run with
``signoff sim signoff/reedrail.toml regulation --corner CORNER --samples 0 -j 2``).

.. list-table::
   :header-rows: 1

   * - corner
     - 1.5 V
     - 1.8 V
     - 1.95 V
   * - tt
     - 254 mV
     - 0
     - 0
   * - ss_cold
     - 0
     - 0
     - 0
   * - ss_hot
     - 239 mV
     - 0
     - 0
   * - ff_cold
     - 0
     - 239 mV
     - 229 mV
   * - ff_hot
     - 188 mV
     - 0
     - 0

In each cycle V1 follows VOUT through CM, so the summing stage needs a swing of about
0.27 V on V1 to turn from pull-down to pull-up. VG stays near 1.12 V while VOUT rises
from 1.06 to 1.31 V, is then driven to VIN, and comes back at only about 1.2 V/us while
50 uA discharges 100 pF at 0.5 V/us. M15 and M16 play no part. The droop is too slow for
the 50 fF coupling of M16 to lift its gate, and removing C15 leaves the cycle unchanged.
Doubling M13 and M14 with 1:8 mirrors cut the swing only to 170 mV. This is the open point
of this cut, and it also spoils the load step.

Load step
---------

The loadstep bench (100 pF, 50 uA to 10 mA and back in 200 ns) gives a peak deviation of
340 mV at tt, 250 mV at ss_cold, 452 mV at ss_hot, 790 mV at ff_cold and 203 mV at ff_hot,
against the 150 mV row. At tt the rail is already in the limit cycle before the step
(1.19 V average), so these figures measure the cycle as much as the step. The sink current
of M16 within 75 mV of droop at 85 C was not measured.

Mismatch and headroom
---------------------

The phase_margin_mismatch row (30 samples at 50 uA and 100 pF) was run with
``signoff sim signoff/reedrail.toml stability --corner ss_cold -j 2`` and the same command
at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - worst sample
     - next worst
     - VOUT at the operating point
   * - ss_cold
     - 66 deg
     - 72 deg
     - 1.185 to 1.221 V, sigma 7.8 mV
   * - ff_cold
     - -3 deg (sample 28)
     - 66 deg
     - 1.184 to 1.221 V, sigma 8.0 mV

Sample 28 at ff_cold crosses unity three times (0.48, 1.89 and 2.21 MHz), so a
resonance near 2 MHz rises above 0 dB and the locus encircles -1. The row therefore
misses at ff_cold.

The sink headroom row holds at ss_cold with 10 mA (430 mV at 1.5 V and 347 mV at
1.95 V, regulation bench).
