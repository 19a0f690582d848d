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
   * - CMP
     - VOUT, V1 (gate of M13)
     - 0.50 pF
     - outer Miller, pull-down half
   * - CMN
     - VOUT, V1N (gate of M14)
     - 0.50 pF
     - outer Miller, pull-up half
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

The second stage is non-inverting, so the Miller pair and the two cascode capacitors are
negative feedback through V1 and V1N to VG to VOUT. CQ must reach V1 inverted, which is why
it enters at the diode side of the M5/M6 mirror and not at a cascode source. In the
arithmetic below CM stands for CMP + CMN, 1.0 pF.

The outer Miller capacitor is split over the two gates of the summing stage. V1 and V1N are
joined by the floating pair MFP/MFN, so for small signals the split changes little. For
large signals it decides the stage's current gain in each direction (see the section on the
limit cycle below).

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

* GBW = gm1/(2 pi (CM + 2Ca)) = 2.0 uS/(2 pi x 1.2 pF) = 0.27 MHz, and the stability
  bench reads the first crossing at 0.27 MHz. With all of CM on V1 it read 0.39 MHz.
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
     - 72 deg (0.26 MHz)
     - 69 deg (0.19 MHz)
     - 70 deg (0.21 MHz)
     - 71 deg (0.33 MHz)
     - 72 deg (0.35 MHz)
   * - 50 uA, 100 pF
     - 70 deg (0.27 MHz)
     - 67 deg (0.20 MHz)
     - 68 deg (0.23 MHz)
     - 69 deg (0.35 MHz)
     - 69 deg (0.38 MHz)
   * - 10 mA, 0 pF
     - 65 deg (1.32 MHz)
     - 60 deg (1.07 MHz)
     - 60 deg (0.98 MHz)
     - 64 deg (1.56 MHz)
     - 65 deg (1.39 MHz)
   * - 10 mA, 100 pF
     - 65 deg (1.33 MHz)
     - 60 deg (1.07 MHz)
     - 59 deg (0.98 MHz)
     - 64 deg (1.56 MHz)
     - 65 deg (1.39 MHz)

The margins are lower than with all of CM on V1 (70 to 99 degrees), because the pull-up
half of the summing stage now sees the Miller current directly. The 10 mA points also carry
the larger adaptive share described under supply rejection, which raised GBW there from
1.1 to 1.3 MHz at tt.

Large-signal limit cycle at light load
--------------------------------------

With all of CM on V1, the rail at 50 uA with 100 pF went into a limit cycle of about 250 mV
peak to peak near 1.2 MHz after power-up or a 200 uA kick, although every small-signal
margin was above 70 degrees. The cause was the summing stage's asymmetry. When VOUT rose,
the Miller current into V1 passed through MFP into V1N, whose capacitance is small, so V1N
jumped and M14 with the x4 mirror M11 drove VG to VIN within about 100 ns. The pass device
was then off. When VOUT fell, V1 only followed VOUT one to one, so M13 and M12 gave a few
microamps and VG came back from VIN at about 2 V/us while 50 uA discharged 100 pF at
0.5 V/us. The cycle was sustained by the time the pass device spent off.

With half of CM on each gate, both halves of the stage see the Miller current directly and
the large-signal current gain is the same in both directions. The quiet_rail figure
(vout_ripple_mv, peak-to-peak VOUT at a steady 50 uA and 10 mA) is now below 2 mV at every
corner and supply, from
``signoff sim signoff/reedrail.toml regulation --corner CORNER --samples 0 -j 2``.

.. list-table::
   :header-rows: 1

   * - corner
     - 1.5 V
     - 1.8 V
     - 1.95 V
   * - tt
     - 0.0004 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ss_cold
     - 0.0000 mV
     - 0.44 mV
     - 0.0000 mV
   * - ss_hot
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ff_cold
     - 0.0001 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ff_hot
     - 0.0003 mV
     - 0.0000 mV
     - 0.0000 mV

Before the split the same runs gave 188 to 259 mV at tt (1.5 and 1.95 V), at ss_hot and
ff_cold (every supply) and at ff_hot (1.5 V). The startup bench (100 pF,
``signoff sim signoff/reedrail.toml startup --corner CORNER --samples 0 -j 2``) now
settles within the 1.17 to 1.23 V window 2.3 us after the ramp at tt with 50 uA, where it
rang for 70 us before. The slowest point is ss_cold with 50 uA at 4.9 us.

Two other fixes were tried on the old circuit and not kept. Doubling M13 and M14 with 1:8
mirrors cut the cycle only to 170 mV. Limiting M14's current with a 400 nA sink in its
source removed the cycle at tt but left a 110 mV cycle at ff_hot and 1.95 V.

Load step
---------

The loadstep bench (100 pF, 50 uA to 10 mA and back in 200 ns,
``signoff sim signoff/reedrail.toml loadstep --corner CORNER --samples 0 -j 2``) still
misses the 150 mV row at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - peak deviation
     - VOUT low on the rise
     - VOUT high, low on the release
     - VREFB sag
   * - tt
     - 263 mV
     - 0.937 V
     - 1.307 V, 1.055 V
     - 21 mV
   * - ss_cold
     - 242 mV
     - 0.959 V
     - 1.301 V, 1.034 V
     - 22 mV
   * - ss_hot
     - 313 mV
     - 0.887 V
     - 1.329 V, 1.044 V
     - 22 mV
   * - ff_cold
     - 219 mV
     - 0.981 V
     - 1.290 V, 1.063 V
     - 17 mV
   * - ff_hot
     - 292 mV
     - 0.910 V
     - 1.317 V, 1.091 V
     - 22 mV

The rail is now quiet before each edge, so these figures measure the step alone. The worst
deviation is the droop on the rise. It peaks about 40 ns into the ramp, when the load is
2 mA, and by then the pass device carries only 1.8 mA. At tt, VG must fall about 200 mV in
the first 25 ns, because the pass device at 50 uA runs at I/gmp of 67 mV and not at n UT.
CGD moves VG by about half the droop, and the summing stage adds under 2 uA in that time.

M16 does not act. Its sink M16K (W=3, L=8) sits in triode at rest, so its channel puts about
0.1 pF on N16, and the 50 fF coupling lifts N16 by only 0.18 V during the droop. The M16 row
(11 uA within 75 mV of droop at 85 C) is therefore missed. Three findings from scratch runs
at tt will shape its redesign:

* A cascoded sink takes the triode load off N16, and M16 then fires, but about 30 ns into
  the ramp, which is too late to change the droop by more than 15 mV.
* A ratio between M16P and M16R must be built from equal fingers. A single W=4 finger
  copied only 1.8 times a W=1 finger, because the kit's models are binned by width.
* An unlimited M16 (nfet_01v8_lvt, W=1, L=0.15) sank 200 uA and drove VOUT to 1.6 V, where
  M15 answered, so its current needs a bound near 20 uA and its gate a fast turn-off.

On the release, VG overshoots to VIN while VOUT peaks at 1.31 V, and the pass device then
stays off while 50 uA discharges the rail, so VOUT falls to 1.05 V at tt. M15 does not act
either, because the rail rises at only about 0.5 V/us and 50 fF then couples 27 nA, below
the 50 nA bias of G15.

Supply rejection
----------------

The psr bench (``signoff sim signoff/reedrail.toml psr --corner CORNER --samples 0 -j 2``)
gives the rejection at 100 kHz and 10 mA below.

.. list-table::
   :header-rows: 1

   * - corner
     - VOUT, 0 and 100 pF
     - VREFB
   * - tt
     - -28.5 dB
     - -58.7 dB
   * - ss_cold
     - -27.2 dB
     - -55.0 dB
   * - ss_hot
     - -26.3 dB
     - -58.7 dB
   * - ff_cold
     - -29.8 dB
     - -57.9 dB
   * - ff_hot
     - -28.7 dB
     - -55.5 dB

Splitting CM alone took tt from -21.9 to -26.8 dB and left ss_hot at -24.5 dB. The adaptive
share into each Gm cell was then raised from 2/10 to 3/10 of the copy (MAL and MAH, three
W=1 fingers each), which raised GBW at 10 mA and gave the figures above. The rejection at
1 kHz is -65.8 dB at tt and 10 mA, and -54.3 dB at 50 uA.

Mismatch and headroom
---------------------

The phase_margin_mismatch row (30 samples at 50 uA and 100 pF) was run with
``signoff sim signoff/reedrail.toml stability --corner ss_cold -j 2`` and the same command
at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - worst sample
     - sigma
     - VOUT at the operating point
   * - ss_cold
     - 46.5 deg (sample 4)
     - 7.3 deg
     - 1.185 to 1.221 V, sigma 7.7 mV
   * - ff_cold
     - 50.0 deg (sample 4)
     - 6.6 deg
     - 1.185 to 1.221 V, sigma 7.9 mV

Every sample now has a single crossing and the row is met at both corners, but the worst
sample at ss_cold is only 1.5 degrees above it. Sample 4 has an ordinary GBW (0.30 MHz at
ff_cold), so the spread does not come from the adaptive copy alone.

The sink headroom row holds at ss_cold with 10 mA (358 mV at 1.5 V and 283 mV at 1.95 V,
regulation bench). The ground current at tt and 1.8 V is 2.27 uA at 50 uA and 14.0 uA at
10 mA.
