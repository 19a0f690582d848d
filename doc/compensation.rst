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
3 pF budget. The step sense capacitors of M15 and M16 (CGP, 0.14 pF, and CGN, 0.29 pF) sit
outside the loop. With them the total is 3.18 pF, which is above the 3 pF budget if the
budget is read to include them. Every value here is the area figure of 2 fF/um2. The kit
model adds about 0.15 fF per micrometre of edge (105 fF for a 7.1 um square), and by the
model the same total is about 3.23 pF.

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

The paper's conditions, recomputed
----------------------------------

We recomputed equations 6 to 8 of the paper with the SKY130 figures above: gm1 = 2.0 uS,
gm2 = 11.3 uS, CM = 1.0 pF (CMP + CMN), 2Ca + CM = 1.2 pF, CL = 100 pF, and C2 = 0.5 pF on VG,
which is the pass device's own gate capacitance of 0.43 pF at 50 uA and 85 C
(benches/pass_cgg.sp, plain ngspice at tt) plus the gate line and the summing-stage drains. The
pass device is taken at 85 C from benches/kit_gm.sp, gmp = 0.62 to 0.64 mS, I/gmp = 78 to 80 mV.

* Q reduction (equation 6), sized at 100 pF only: CQ > 2 sqrt((2Ca + CM) C2 CM gmp/(gm2 CL))
  = 2 sqrt(1.2 pF x 0.5 pF x 1.0 pF x 0.64 mS/(11.3 uS x 100 pF)) = 1.2 pF. The design has
  50 fF, because a larger CQ closes a ringing local loop through its slow buffer, so the
  condition is not met and the damping of the non-dominant pair comes from CGD instead.
* Resonance (equation 7): w0 = sqrt((2Ca + CM) gm2 gmp/(C2 CM CL)) = 13.4 Mrad/s against
  5 gm1/(CM + 2Ca) = 8.3 Mrad/s, so the condition holds with a factor of 1.6.
* Minimum stable load (equation 8 in its weak-inversion form, with the measured I/gmp of 80 mV
  in place of n UT): I > (I/gmp) 25 gm1^2 C2 CL/(8 gm2 CM^2) = 0.080 V x 25 x (2.0 uS)^2 x
  0.5 pF x 100 pF/(8 x 11.3 uS x (1.0 pF)^2) = 4.4 uA. The equation leaves out CGD. The load
  sweep (doc/loadsweep.rst) puts the lowest load with 45 degrees between 10 and 18.7 uA at tt
  and ff_cold, under the 25 uA target either way.
* The bare rail (0 pF, about 0.35 pF of pass drain, sense sources and wiring) is outside
  equation 6's assumption that CL is much larger than C2. It is judged by the stability bench
  at cload = 0, where the margin is 60 degrees or more at every corner (table below).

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
     - 71 deg (0.26 MHz)
     - 69 deg (0.19 MHz)
     - 70 deg (0.21 MHz)
     - 71 deg (0.33 MHz)
     - 72 deg (0.35 MHz)
   * - 50 uA, 100 pF
     - 70 deg (0.27 MHz)
     - 67 deg (0.20 MHz)
     - 68 deg (0.23 MHz)
     - 68 deg (0.35 MHz)
     - 69 deg (0.38 MHz)
   * - 10 mA, 0 pF
     - 65 deg (1.32 MHz)
     - 60 deg (1.06 MHz)
     - 60 deg (0.97 MHz)
     - 64 deg (1.55 MHz)
     - 65 deg (1.38 MHz)
   * - 10 mA, 100 pF
     - 65 deg (1.32 MHz)
     - 59 deg (1.06 MHz)
     - 59 deg (0.97 MHz)
     - 64 deg (1.55 MHz)
     - 64 deg (1.38 MHz)

These figures include M15 and M16 as described under the load step. Both sit in a dead zone
at rest, and the margins moved by less than 1 degree when they went in.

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
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ss_cold
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ss_hot
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ff_cold
     - 0.0003 mV
     - 0.0000 mV
     - 0.0000 mV
   * - ff_hot
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV

Before the split the same runs gave 188 to 259 mV at tt (1.5 and 1.95 V), at ss_hot and
ff_cold (every supply) and at ff_hot (1.5 V). The startup bench (100 pF,
``signoff sim signoff/reedrail.toml startup --corner CORNER --samples 0 -j 2``) now
settles within the 1.17 to 1.23 V window 0.74 us after the ramp at tt with 50 uA, where it
rang for 70 us before the split. The slowest point is ss_cold with 50 uA at 4.3 us.

Two other fixes were tried on the old circuit and not kept. Doubling M13 and M14 with 1:8
mirrors cut the cycle only to 170 mV. Limiting M14's current with a 400 nA sink in its
source removed the cycle at tt but left a 110 mV cycle at ff_hot and 1.95 V.

Load step
---------

The loadstep bench (100 pF, 50 uA to 10 mA and back in 200 ns,
``signoff sim signoff/reedrail.toml loadstep --corner CORNER --samples 0 -j 2``) gives the
figures below with M15 and M16 as described in the next section.

.. list-table::
   :header-rows: 1

   * - corner
     - peak deviation
     - VOUT low on the rise
     - VOUT high, low on the release
     - VREFB sag
   * - tt
     - 133 mV
     - 1.067 V
     - 1.307 V, 1.144 V
     - 28 mV
   * - ss_cold
     - 126 mV
     - 1.074 V
     - 1.301 V, 1.147 V
     - 24 mV
   * - ss_hot
     - 142 mV
     - 1.059 V
     - 1.329 V, 1.139 V
     - 27 mV
   * - ff_cold
     - 113 mV
     - 1.087 V
     - 1.291 V, 1.136 V
     - 22 mV
   * - ff_hot
     - 138 mV
     - 1.063 V
     - 1.318 V, 1.145 V
     - 26 mV

Without M15 and M16 the same runs gave 219 to 313 mV. The worst deviation is now the first
dip of the droop, about 30 ns into the rise. VREFB is only some 8 mV down at that point and
reaches its lowest about 120 ns in, so the buffer's sag adds little to the peak. Raising the
buffer's sink MSINK to 400 nA cut the sag by 6 mV and left the peak unchanged, so it was not
kept.

With CGN at 0.10 pF the row was missed at ss_hot (159 mV) and ff_hot (156 mV). GN carries
the gates of M16K, MGN and M15N (about 0.1 pF), so the rail's fall reached GN at only half
its size. At 0.29 pF CGN couples about three quarters of it, and M16 fires earlier on the
rise. It now also fires on the slow fall after the release (4 to 13 uA at the hot corners),
where VG overshoots to VIN and the rail sags at 0.5 V/us while the pass device is off. That
dip was 1.046 V at ss_hot before and is 1.139 V now. The capacitor carries no current at
rest, so the idle currents and the rejection did not move. The nominal margins moved by less
than 1 degree, and the mismatch row is covered below. A 0.40 pF CGN gave 140 and
134 mV at ss_hot and ff_hot, and moving area from CGP to CGN at the old total made both
worse (167 and 164 mV).

Note that the bench's 10 ns time step does not resolve the first dip. With the same deck
run at a 2 ns step the dip at ss_hot is 1.044 V (157 mV) and at ff_hot 1.051 V (150 mV), so
the row holds at ss_hot only on the bench's own step.

A version with M16K one finger smaller (ten fingers, a dead zone ratio of 2.0 instead of 2.2)
met the row at every corner (135, 129, 147, 130 and 148 mV in the order of the table). It is not
kept, because sample 15 of the mismatch run at ff_cold then had M16K weaker than M16P, M16
sank 0.37 uA at rest and the phase margin fell to 42.6 degrees.

Step detectors M15 and M16
--------------------------

M16 pulls VG down when the rail droops and M15 pulls it up when the rail jumps. Both are off
at rest, and both read the rail through two coupling capacitors, CGP and CGN.

* GP is held by the diode MGP at 200 nA and GN by the diode MGN at 200 nA. CGP and CGN
  couple a fall of VOUT onto both nodes, so on a droop the PMOS copies of MGP conduct more
  and the NMOS copies of MGN conduct less. The diodes restore both nodes in about 60 ns.
* N16 is fed by M16P (five copies of MGP, 1.0 uA) and drained by M16K (eleven copies of MGN,
  2.2 uA). At rest M16K wins, and the follower M16F supplies the difference and holds N16
  about 100 mV below the level at which M16 conducts. A droop turns M16P up and M16K down
  together, so the surplus of M16P appears after some 25 mV of droop and grows on both
  sides. The surplus flows into the diode M16D, and M16 (24 copies of M16D) sinks it from VG.
* The cascode M16C holds M16's drain near the VDS of M16D, so the rest current does not
  follow VG through the short channel.
* M15 is the mirror image on N15 (M15N, one copy of MGN, against M15K, three copies of MGP),
  with the follower M15F and the diode M15D, and it sources into VG through M15C.
* M16B1 and M16B2 form the reference stack of the follower at 100 nA, and M15B1 and M15B2 do
  the same for M15F.

Every ratio is built from equal fingers. MGP, MGN and their copies are W=2 fingers, because
with W=1 the mismatch of the single diodes put a sigma of 0.30 on the logarithm of the dead
zone ratio, and W=2 brings it to about 0.22. The follower keeps M16 off only while M16K
outweighs M16P. If mismatch reverses the ratio, the surplus flows into M16D at rest and M16
sinks some microamps from VG, so the ratio (2.2 for M16, 3.0 for M15) is set by mismatch and
not by speed.

Measured on scratch copies of the loadstep deck at each corner, with CGN at 0.10 pF. The
rest currents do not depend on CGN. With 0.29 pF the M16 peak on the rise is 50 uA at ss_hot
and 34 uA at ff_hot, and the other columns were not measured again.

.. list-table::
   :header-rows: 1

   * - corner
     - M16 at rest, 50 uA and 10 mA
     - M15 at rest
     - M16 when the droop reaches 75 mV
     - M16 peak
     - M15 peak on the release
   * - tt
     - 9 nA, 9 nA
     - 3 nA
     - 6.4 uA (21 ns)
     - 34 uA
     - 1.1 uA
   * - ss_cold
     - 2 nA, 2 nA
     - 0 nA
     - 15.3 uA (24 ns)
     - 26 uA
     - 0.6 uA
   * - ss_hot
     - 7 nA, 7 nA
     - 2 nA
     - 14.3 uA (24 ns)
     - 52 uA
     - 0.2 uA
   * - ff_cold
     - 12 nA, 11 nA
     - 6 nA
     - 19.0 uA (26 ns)
     - 19 uA
     - 1.7 uA
   * - ff_hot
     - 31 nA, 30 nA
     - 5 nA
     - 17.4 uA (25 ns)
     - 35 uA
     - 0.04 uA

M16 meets its 11 uA within 75 mV of droop at 85 C. Its peak is bounded by the diode ratio and
the cascode, but at 52 uA (ss_hot) it is well above the planned 20 uA. M15 hardly acts,
because on the release the rail rises slowly for most of the 200 ns edge and the high-pass
of GP and GN takes most of it. The release overshoot (1.29 to 1.33 V) is the loop's own and
stays within the row.

The detectors draw about 3 uA from VIN, and the ground current at tt and 1.8 V is now
5.25 uA at 50 uA (2.27 uA without them) and 17.0 uA at 10 mA. At ff_hot it reaches 6.69 uA,
above the 6 uA that the specification sets for tt only.

Three earlier forms of M16 failed.

* The first cut (a PMOS driver on a 50 fF coupling, a W=3 L=8 sink on N16) never fired,
  because the sink sat in triode at rest and its channel loaded N16 with about 0.1 pF.
* A dead zone set by a sink larger than the driver, with N16 resting at ground, fired about
  25 ns into the ramp. N16 had to rise some 0.5 V on a surplus current below 1 uA. The
  follower clamp removed most of that delay.
* Driving M16P from V1 instead of a coupled node was slower, because the class-AB quiescent
  current of M13 rises about five times from 50 uA to 10 mA, and the lvt copy of M13 sits in
  moderate inversion.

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
     - -27.3 dB
     - -55.4 dB
   * - ss_hot
     - -26.4 dB
     - -59.4 dB
   * - ff_cold
     - -29.8 dB
     - -57.9 dB
   * - ff_hot
     - -28.6 dB
     - -55.4 dB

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
     - 7.4 deg
     - 1.185 to 1.221 V, sigma 7.7 mV
   * - ff_cold
     - 49.3 deg (sample 15)
     - 7.4 deg
     - 1.185 to 1.221 V, sigma 7.9 mV

Every sample has a single crossing and the row is met at both corners, but the worst sample
at ss_cold is only 1.5 degrees above it. Sample 4 has an ordinary GBW (0.30 MHz at ff_cold),
so the spread does not come from the adaptive copy alone. Sample 15 at ff_cold was above
49.8 degrees with CGN at 0.10 pF and reads 49.3 degrees at 0.29 pF. The cause was not
traced. A likely one is that its dead zone ratio is the closest to 1.0, so M16 is slightly
on and CGN adds a small path from VOUT through GN to VG. In these runs the dead zone ratio
of M16 (M16K over M16P at rest) was never below 1.0. With ten fingers in M16K it fell to 1.0
in sample 15 at ff_cold, and with W=1 sense fingers to 0.82 in sample 15 at ss_cold, where M16
sank 9 uA at rest.

The sink headroom row holds at ss_cold with 10 mA (358 mV at 1.5 V and 283 mV at 1.95 V,
regulation bench). The ground current at tt and 1.8 V is 5.25 uA at 50 uA and 17.0 uA at
10 mA.
