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
     - 0.32 pF
     - Q reduction through the current buffer gmf and the M5/M6 mirror
   * - CGD
     - VG, VOUT
     - 0.70 pF
     - inner Miller across the pass device

The sum is 2.22 pF by area at 2 fF/um2. With the reference buffer's 0.29 pF it is 2.51 pF, and
with the step detectors' sense capacitors CGP (0.38 pF) and CGN (0.10 pF) it is 2.97 pF, inside
the 3 pF budget however the budget is read. The kit model adds some edge capacitance to each.
A pfet_01v8_lvt gate capacitor of 7 um2 (MPG) sits on PG, the gate of the M5/M6 mirror.

These values were set on the extracted core (Layout of the core). With the values drawn first
(CM 0.35 pF each, CQ 0.25 pF, CGD 0.8 pF, CGN 0.58 pF) the extracted core read 49.0 degrees at
ss_cold, 10 mA and 100 pF, and one mismatch sample at ff_cold read 10.9 degrees with the output
impedance peaking by 31 dB at 2.2 MHz, a local loop of CQ through M7, the mirror and M8 that the
wiring on PCAS and PG made ring. The larger CM, the gate capacitor on PG and the smaller CGD
brought the worst nominal margin to 59.5 degrees and the worst of 30 samples at ss_cold and
ff_cold to 56.2 degrees. With 4/10 of the adaptive copy in each Gm cell, M16K at 1.4 uA behind the
cascode M16PC, M15 at six fingers and CQ at 0.32 pF, the worst nominal margin is now 56.1 degrees,
at ss_cold, 10 mA and 100 pF, and the worst of the 30 samples 51.3 degrees, at ss_cold, 50 uA and
100 pF (``make check`` on commit 489c0ae; "Mismatch" below). Unless a section says otherwise,
the arithmetic and the tables below were made on the schematic of the earlier values and are kept
as the record of that design.

The second stage is non-inverting, so the Miller pair and the two cascode capacitors are
negative feedback through V1 and V1N to VG to VOUT. CQ must reach V1 inverted, which is why
it enters at the diode side of the M5/M6 mirror and not at a cascode source. In the
arithmetic below CM stands for CMP + CMN, 0.7 pF in the earlier values.

The outer Miller capacitor is split over the two gates of the summing stage. V1 and V1N are
joined by the floating pair MFP/MFN, so for small signals the split changes little. For
large signals it decides the stage's current gain in each direction (see the limit cycle
below).

Current buffers
---------------

The current buffers are the cascodes of the folded cascode. M7 carries CQ, M8 carries CA and
M9 carries CB. Their transconductance sets the frequency up to which each capacitor feeds a
current rather than a voltage into V1, so at the fold's own 50 nA the paper's capacitors added
lag above about 0.3 MHz and the first schematic took its damping from CGD alone.

MKN and MKP, two copies of the Gm cells' 100 nA sink, now add 100 nA at FN and at X4. The
buffers run at about 150 nA on three fingers each, and the fold stays balanced because both
sides get the same current. The current is paid for inside the stage.

* MHN, a twin of MHC, feeds the N stack of the class-AB control directly. It replaces the
  three-device mirror MBX/MBPD/MBNS and saves about 76 nA.
* The floating pair has two fingers, so the translinear loop sets M13 and M14 at about two
  thirds of their former current (48 and 58 nA at tt). gm2 falls from 11.6 to 8.5 uS, which
  also narrows the gain of CQ's own loop.

The ground current at tt, 1.8 V and 50 uA is 4.94 uA, 10 nA below the circuit with 50 nA
buffers.

What each capacitor carries
---------------------------

``make compensation-share`` runs the stability bench at every corner on the built core
netlist with CQ, with CA and CB, with CGD and with all three of the paper's capacitors
taken out, and writes the table below. The figures are phase margins in degrees at the
VSENSE break, from the schematic. The last rows give the worst of 30 mismatch samples at
ss_cold and the highest peaking of the closed-loop output impedance over the bare 100 pF.

.. include:: compensation_share.rst

* CQ carries the damping of the inner loop. Without it the margins at the break hardly move,
  but the output impedance peaks by about 15 dB at ff_hot and 50 uA.
* CA and CB carry the margin at the lightest load. Without them the worst point falls to about
  45 degrees.
* Without all three the margin at ff_hot, 50 uA and 100 pF falls to 16.9 degrees, so the
  loop depends on the paper's compensation.
* CGD is still needed. Without it the margins at the break read 72 degrees or more at most
  points, yet the closed loop peaks by 9 to 20 dB. The inner Miller loops through VG and VOUT
  are closed on both sides of the break, so its margin cannot show them, and the output
  impedance can.

Where the two views disagree, the peaking is the one to trust. With the faster buffers
and no CGD a version of the circuit oscillated at ss_cold and 1.95 V while every margin at
the break read 68 degrees or more (Design failures, "Ringing of the inner loops behind a
good loop margin").

The paper's conditions, recomputed
----------------------------------

The values are taken at tt and 50 uA: gm1 = 2.0 uS for the two Gm cells, gm2 = 8.5 uS for
the summing stage, gma = 2.55 uS and gmf = 2.58 uS for M8 and M7 at 150 nA, gmp = 0.74 mS,
CM = 0.7 pF, 2Ca + CM = 0.9 pF, CL = 100 pF and C2 = 0.5 pF on VG (the pass device's own
gate capacitance of 0.43 pF at 50 uA and 85 C from benches/pass_cgg.sp, plus the gate line
and the summing-stage drains). gmp and gm1 come from benches/kit_gm.sp, and gm2, gma and gmf
from the operating point of the stability deck at tt.

* GBW (equation 2) = gm1/(2 pi (2Ca + CM)) = 2.0 uS/(2 pi x 0.9 pF) = 0.35 MHz. The
  stability bench reads 0.38 MHz at tt.
* The cubic term of equation 1 needs CQ CL/((2Ca + CM) gmp) above Ca/gma + CQ/gmf. The left
  side is 0.25 pF x 100 pF/(0.9 pF x 0.74 mS) = 37.5 ns and the right side is
  0.1 pF/2.55 uS + 0.25 pF/2.58 uS = 136 ns, so the condition is not met. Meeting it takes
  gma and gmf of about 9.3 uS at tt and 11.2 uS at ss_cold. These cascodes give about 17 uS
  per microamp at any width, so each buffer would need 0.55 to 0.65 uA, some 1.0 to 1.2 uA
  more than today against about 0.1 uA of room under the ground-current row over mismatch.
* Q reduction (equation 6): CQ > 2 sqrt((2Ca + CM) C2 CM gmp/(gm2 CL))
  = 2 sqrt(0.9 pF x 0.5 pF x 0.7 pF x 0.74 mS/(8.5 uS x 100 pF)) = 1.05 pF. At 0.25 pF the
  Q of equation 4 is about 2.1. CQ cannot grow, because its own loop through M7, the mirror
  and M8 goes unstable near 0.35 pF over mismatch, so CGD supplies the rest of the damping as
  an inner Miller capacitor.
* Resonance (equation 7): w0 = sqrt((2Ca + CM) gm2 gmp/(C2 CM CL)) = 12.7 Mrad/s against
  5 gm1/(2Ca + CM) = 11.1 Mrad/s, so the condition holds by a factor of 1.15.
* Minimum stable load (equation 8, with the measured I/gmp of 80 mV in place of n UT) leaves
  out CGD and is not recomputed. The record "Phase margin against load" gives the lowest
  load with 45 degrees.
* The bare rail (0 pF, about 0.35 pF of pass drain, sense sources and wiring) is outside
  equation 6's assumption that CL is much larger than C2. It is judged by the stability bench
  at cload = 0.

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

At 50 uA and 85 C the pass device sits at I/gmp of about 80 mV, not the weak-inversion
n UT of 40 mV, so gmp is 0.62 mS rather than 1.2 mS.

Measured phase margin
---------------------

Every figure below is from the stability bench in the CI sign-off run of the circuit with M16H
(``make check``), on the schematic.
The table gives the phase margin and, in brackets, the first unity crossing, and under it
the peaking of the closed-loop output impedance over the bare 100 pF. Every point has a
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
     - 72.2 deg (0.36 MHz)
     - 70.9 deg (0.26 MHz)
     - 71.2 deg (0.30 MHz)
     - 70.7 deg (0.44 MHz)
     - 70.6 deg (0.49 MHz)
   * - 50 uA, 100 pF
     - 65.4 deg (0.37 MHz)
     - 66.2 deg (0.27 MHz)
     - 64.0 deg (0.31 MHz)
     - 63.4 deg (0.46 MHz)
     - 59.3 deg (0.53 MHz)
   * - peaking, 50 uA, 100 pF
     - 4.3 dB
     - 1.6 dB
     - 3.4 dB
     - 4.2 dB
     - 5.6 dB
   * - 10 mA, 0 pF
     - 64.2 deg (2.23 MHz)
     - 60.3 deg (1.76 MHz)
     - 64.6 deg (1.53 MHz)
     - 62.0 deg (2.59 MHz)
     - 62.9 deg (2.34 MHz)
   * - 10 mA, 100 pF
     - 63.6 deg (2.24 MHz)
     - 59.6 deg (1.76 MHz)
     - 64.0 deg (1.53 MHz)
     - 61.2 deg (2.59 MHz)
     - 62.2 deg (2.35 MHz)

At 10 mA the output impedance does not peak at any corner. The thinnest point is ff_hot at
50 uA, where the peaking is 5.6 dB against the 6 dB of the output_peaking row. Both step
detectors sit in a dead zone at rest, and the margins moved by less than 1 degree when they
went in.

Large-signal limit cycle at light load
--------------------------------------

With all of CM on V1, the rail at 50 uA with 100 pF went into a limit cycle of about 250 mV
peak to peak near 1.2 MHz after power-up or a 200 uA kick, although every small-signal
margin was above 70 degrees. When VOUT rose, the Miller current into V1 passed through MFP
into V1N, whose capacitance is small, so V1N jumped and M14 with the x4 mirror M11 drove VG
to VIN within about 100 ns. When VOUT fell, V1 only followed VOUT one to one, so VG came back
from VIN at about 2 V/us while 50 uA discharged 100 pF at 0.5 V/us. The cycle was sustained by
the time the pass device spent off.

With half of CM on each gate, both halves of the stage see the Miller current directly and
the large-signal current gain is the same in both directions. The quiet_rail row holds the
peak-to-peak output at a steady 50 uA and 10 mA to 2 mV at every corner and at 1.5 and
1.95 V. The regulation bench reads 0.0006 mV or less at every corner
(``signoff sim signoff/reedrail.toml regulation --corner CORNER --samples 0``).

Load step
---------

The loadstep bench (100 pF, 50 uA to 10 mA and back in 200 ns) is recorded at every corner by
``make loadstep-sweep`` ("Load step against rail capacitance and dwell"), which also runs 0, 10 and 30 pF and a second
step after 1, 3 and 20 us at 50 uA. The single step at 100 pF reads:

.. list-table::
   :header-rows: 1

   * - corner
     - peak deviation
     - VOUT low on the rise
     - VOUT high, low on the release
     - VREFB sag
   * - tt
     - 131.7 mV
     - 1.069 V
     - 1.312, 1.178 V
     - 29 mV
   * - ss_cold
     - 129.3 mV
     - 1.071 V
     - 1.302, 1.178 V
     - 25 mV
   * - ss_hot
     - 147.0 mV
     - 1.054 V
     - 1.329, 1.181 V
     - 34 mV
   * - ff_cold
     - 122.9 mV
     - 1.078 V
     - 1.300, 1.168 V
     - 22 mV
   * - ff_hot
     - 143.3 mV
     - 1.060 V
     - 1.328, 1.173 V
     - 30 mV

The worst deviation is the first dip of the droop, about 25 ns into the rise. The row holds
at ss_hot by 3.0 mV. With less rail capacitance the same step is worse (223.7 mV at ss_hot
with 0 pF). A second step 1 us after the first reads at most 140.0 mV (ff_hot). The
specification states the row at 100 pF, and the sweep is kept as a record.

With the 150 nA buffers the rail at ss_hot with 10 pF and 30 pF was first not quiet before the
step. After the power-up it sat in a limit cycle of about 170 mV peak to peak near 12.5 MHz at
50 uA, with M16 drawing about 6 uA on average. From the DC operating point a 5 uA or 200 uA kick
of 100 ns on the rail died away and a 2 mA kick started the cycle, so it was a large-signal cycle
that neither the loop margin nor the output impedance can show. Each M16 pulse overshot the rail,
CMN dragged V1N up and cut MFN off, and V1N could only return at M9's 150 nA. M11 then held the
pass device off while the rail fell into the next pulse. M16H, a twin of M14 on V1N, now sinks
from N16 and holds M16 off while the summing stage pulls VG up. Its rest current widens the
detector's dead zone, so M16B1 has one finger and the clamp sets N16 some 25 mV higher. The
quiet_at_rest row reads the loadstep bench's rail from 50 to 60 us at 0, 10, 30 and 100 pF, and
the crossings record holds it too. It now reads at most 0.0009 mV at the five corners and
0.0005 mV over the crossings. A scratch variant with CGD at 1.0 pF, a lower clamp reference and
22 fingers in M16 also removed the cycle but read 43.7 degrees on phase_margin_mismatch at
ff_cold, so it was not taken.

Step detectors M15 and M16
--------------------------

M16 pulls VG down when the rail droops and M15 pulls it up when the rail jumps. Both are off
at rest. They read the rail through two coupling capacitors, CGP (0.38 pF) onto GP and CGN
(0.10 pF) onto GN, and each detector uses only the sense gate whose diode takes the current of
its own edge.

* GP is held by the PMOS diode MGP at 200 nA. When the rail falls, CGP draws its current
  through MGP, so GP stays within a few tens of mV of rest and MGP's current follows the slope
  of the fall. GN is the NMOS mirror image and follows the slope of a rise.
* N16 is fed by M16P (five copies of MGP, 1.0 uA at rest) through the cascode M16PC and drained by
  M16K, a fixed 1.4 uA from NBIAS in fingers of MGPB's size. M16PC, a low-threshold PMOS gated by
  PCAS, holds M16P's drain some 0.7 V below VIN, near MGP's own drop, so that the copy hardly
  follows the input through M16P's short channel. At rest M16K wins, and the follower M16F supplies
  the difference and holds N16 below the level at which M16 conducts. A fall faster than about
  0.39 mV/ns at ss_hot (0.15 uA more in MGP through 0.38 pF) raises M16P past M16K, M16Q and M16H,
  the surplus flows into
  the diode M16D, and M16 (16 copies of M16D) sinks it from VG. When the rail stops falling, MGP's
  extra current dies away with GP's own time constant of some 20 ns, and M16 lets go without waiting
  for the rail to climb back.
* M16Q copies the GmH output, whose current grows about e-fold for every 26 mV that VSENSE
  sits above VREFB. It sinks from N16 and holds M16 off on the slow fall after a release.
* M16H copies M14 at about four times its current, which is what M11 pulls up, and sinks from
  N16 while the summing stage pulls VG up, so M16 cannot fight the pull-up after an overshoot.
* The cascode M16C holds M16's drain near the VDS of M16D, so the rest current does not
  follow VG through the short channel.
* M15 is the mirror image on N15: M15N, one copy of MGN, against M15K, a fixed 600 nA from
  PBIAS, with the follower M15F and the diode M15D. M15, six copies of M15D, sources into VG
  through M15C.
* The follower references (M16B1/M16B2 and M15B1/M15B2) run from stacks of four series
  devices at about 25 nA.

The other sense gate of each edge must stay out of its detector. On a fall GN follows the rail
down with its diode off and recovers only at its 200 nA bias, and on a rise GP does the same
upward. A copy of that gate holds its detector on for some 15 ns after the rail has turned,
long enough to overshoot the rail at 50 uA, and the pull-up of the summing stage then turns the
pass device off and lets the rail fall into the next pulse. The quiet_after_release row reads
the rail 15 to 20 us after a release to 50 uA drawn by an ideal sink at 0 to 100 pF, and make
release-mismatch runs 40 samples at tt, ss_hot and ff_hot with 20 to 100 pF, and at ss_hot with a
1.95 V input with 20 to 50 pF, 120 of them at 30 pF ("Load release over mismatch").

The ratio of M16K to M16P sets the dead zone and the margin against mismatch. If mismatch
raises M16P above M16K, M16Q and M16H together, the surplus flows into M16D at rest and M16
sinks some microamps from VG. M16K is a long-channel copy of the bias, so most of the spread
comes from the M16P/MGP mirror. The excess that M16F carries at rest sets the slope of fall at
which M16 fires, and that mirror spreads it with a sigma of about 0.14 uA. On the nominal die it
reads 0.74 uA at ss_hot and 0.71 uA at ss, 85 C and 1.95 V, 0.68 uA at tt and 0.64 uA at ff_cold
(a 0 V probe in its drain, on a copy of the extracted core of commit 489c0ae outside the
project's benches). It is kept well above the spread, because a die whose excess falls to about
0.3 uA fires M16 on the fall at 50 uA that follows a release. A cycle also needs the pull-ups
after M16's pull, M15's and the summing stage's, to turn the pass device fully off, so that the
rail falls at the sink's full slope and fires M16 again. M15 has six fingers to make that rarer.
At ss, 85 C and 1.95 V some dice still cycle with 20 to 50 pF; one of them rested with 0.25 uA
more excess on a copy of its netlist, which the load step at ff_cold cannot yet pay for (Design
failures, "Limit cycle after a load release at light load" and "Cycles after a release at the top
of the input range").

The currents of the pull devices on the load step at 50 uA and 100 pF (the loadstep bench's
stimulus, run on copies of the extracted core of commit 490b735 with 0 V probes in the drains of
M15C and M16C, outside the project's benches) are:

.. list-table::
   :header-rows: 1

   * - corner
     - M16 at rest
     - M15 at rest
     - M16 peak on the rise
     - M16 peak on the release
     - M15 peak on the release
   * - tt
     - 26 nA
     - 7 nA
     - 34.3 uA
     - 3.8 uA
     - 0.1 uA
   * - ss_cold
     - 7 nA
     - 0 nA
     - 17.5 uA
     - 3.2 uA
     - 0.1 uA
   * - ss_hot
     - 21 nA
     - 5 nA
     - 38.4 uA
     - 3.3 uA
     - 0.1 uA
   * - ff_cold
     - 30 nA
     - 12 nA
     - 27.3 uA
     - 3.2 uA
     - 0.1 uA
   * - ff_hot
     - 73 nA
     - 8 nA
     - 42.5 uA
     - 0.8 uA
     - 0.1 uA

On a release into 100 pF the rail rises at about 0.5 V/us, too slowly for M15, and the summing
stage brings VG up alone.

Supply rejection
----------------

The psr bench gives the rejection below at 10 mA and 100 pF, on the extracted core, in the run
of commit 489c0ae (``make check``, build/signoff/reedrail/spec/values.csv). At 1 kHz, which the
bench reads at tt only, the rail rejects -53.6 dB at 50 uA and -64.8 dB at 10 mA.

.. list-table::
   :header-rows: 1

   * - corner
     - VOUT at 100 kHz, 10 mA
     - VREFB at 100 kHz, 10 mA
   * - tt
     - -30.1 dB
     - -58.7 dB
   * - ss_cold
     - -29.4 dB
     - -52.4 dB
   * - ss_hot
     - -27.5 dB
     - -58.1 dB
   * - ff_cold
     - -30.7 dB
     - -57.4 dB
   * - ff_hot
     - -29.6 dB
     - -54.8 dB

The figures at 0 and 100 pF agree within 0.1 dB. Every corner is at least 2.5 dB inside the
specification's -25 dB at 100 kHz, ss_hot the least. The ripple reaches the rail mostly through
V1, which the class-AB stacks tie to VIN, so the rejection at 100 kHz follows the loop gain
there. GmL runs at W/L 5 (W=10 L=2) for that gain at 10 mA, and MAL and MAH copy 4/10 of the
replica current into each Gm cell, 2 uA at 10 mA. At 3/10 the ss_hot figure was 1.5 dB weaker and
its 30 mismatch samples reached -24.79 dB. CQ also carries ripple from VG into V1, which is one
bound on its value.

Mismatch
--------

The rows over mismatch use 30 fixed-seed samples. The figures below are from the ``make check`` run
of commit 489c0ae, on the extracted core. The seeds draw per device in the extracted netlist's
order, so a change of layout that renumbers the devices draws other dice.

.. list-table::
   :header-rows: 1

   * - row
     - point
     - range over 30 samples
     - limit
   * - phase_margin_mismatch
     - ss_cold, 50 uA, 100 pF
     - 51.3 (sample 4) to 76.1 deg, mean 66.5, sigma 6.7 deg
     - at least 45 deg
   * - phase_margin_mismatch
     - ff_cold, 50 uA, 100 pF
     - 57.9 (sample 4) to 76.7 deg, mean 70.7, sigma 5.3 deg
     - at least 45 deg
   * - ground_current_mismatch
     - tt, 1.8 V, 50 uA
     - 3.98 to 5.48 uA (sample 26), mean 4.66, sigma 0.42 uA
     - at most 6 uA
   * - psr_100k_mismatch
     - ss_hot, 10 mA, 100 pF
     - -28.59 to -25.79 dB (sample 1), mean -27.54, sigma 0.62 dB
     - at most -25 dB

The ground-current limit lies 3.2 sigma from the mean of these samples and the rejection limit 4.1
sigma, and most of the current's spread comes from the step detectors' ratios. The phase margin at
50 uA spreads wider than in the run of commit d775544 (sigma 4.2 and 3.1 degrees, worst 61.1
degrees), which drew other dice, and the limit lies 3.2 sigma below the mean at ss_cold. Samples 4
and 22, the two worst at both corners, hold the droop detector's excess of the other dice (0.57 and
0.77 uA at ss_cold, a 0 V probe in M16F's drain on a copy of their extracted netlist), so a low
excess does not explain their margin; it was not traced further. The 300-sample record at ss_cold
and 1.5 V ("Mismatch, 300 samples"), made on the circuit before the step detectors and the adaptive
share were changed, puts VOUT at 10 mA between 1.184 and 1.218 V. That run also prints the load
regulation of each sample, which no row judges over mismatch. It reaches 1.07 mV/mA on its worst
sample (sample 13) against the 1 mV/mA that the specification sets on the nominal die. The cause was
not traced.

The sink headroom row holds at ss_cold with 10 mA (257.6 mV at 1.95 V, regulation bench,
``make check`` on commit 489c0ae).

Attempts at the paper's compensation
------------------------------------

Four versions of the compensation were built, and the fourth is the circuit.

#. The first cut (CM 0.5 pF, CA and CB 0.4 pF, CQ 0.6 pF, CGD 0.4 pF, buffers at 50 nA) was
   unstable at 50 uA with 100 pF. The cascode capacitors added lag above gma/Ca, and CQ's own
   loop rang at 3 to 4 MHz. The circuit then took its damping from CGD (1.2 pF) with CA, CB
   and CQ cut to 0.1, 0.1 and 0.05 pF, and the loop did not depend on them.
#. Buffers at 620 nA made the loop depend on CQ, CA and CB (31.5 degrees without them) but
   raised the ground current at tt to 6.4 to 6.8 uA.
#. Halved sinks with a seven-finger floating pair read 6.00 uA nominal and 161.5 mV of load
   step at ss_hot.
#. Buffers at 150 nA, paid for by MHN and a two-finger floating pair, are the design above.
   Thirteen variants were run between 50 and 400 nA of extra current. At 100 nA buffers the
   loop depended on the paper's capacitors nominally, but CQ had to be 0.3 pF and its own
   loop went unstable on mismatch samples. The failures met on the way are kept in Design
   failures.
