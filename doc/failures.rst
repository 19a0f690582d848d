Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come
from scratch runs on the schematic of the block named, at the corner named.

Bias generator stuck near zero at ss_cold
-----------------------------------------
The first beta multiplier settled at 3.6 nA at ss_cold and 1.5 V, with the start-up device half on.
The start-up device ran from PBIAS to NBIAS, so when it conducted it put the PMOS and NMOS diodes in
series across VIN, and at ss_cold the pair needs about 1.7 V. The PCAS level shift also sat in the
PBIAS branch, which then needed about 1.55 V. PCAS got its own branch and MST's source moved to VSS.
The generator now starts at every corner from a 10 us ramp and from a forced zero state.

Start-up pull-up drew 88 nA at ff_hot
-------------------------------------
A single W=0.42 L=20 pull-up on the start-up node kept drawing 88 nA at ff_hot in steady state. A
longer single device is not possible, because the kit's models stop at L=20 (ngspice reports no
valid model name). Four L=20 devices in series now draw 20 nA at ff_hot.

Bias current spread by mismatch
-------------------------------
With K=4 the bias current had a sigma of 14% over 30 seeds at ss_cold. K=8 brings it to 9%.

Reference buffer rejection of -23 dB at 100 kHz
-----------------------------------------------
The first buffer had a PMOS-cascoded mirror with Cbuffer into the PMOS cascode node. That node
follows VIN, so the compensation path made VREFB follow VIN. The cascodes moved to the NMOS input
side with their gates on VREF, Cbuffer now enters the grounded cascode's source (N2), and the mirror
is uncascoded. The buffer's own rejection at 100 kHz went from -23 dB to about -60 dB at tt.

Buffer cascode out of saturation at ss_cold
-------------------------------------------
With a W=4 output device the input cascode had only 0.099 V of VDS at ss_cold, 1.5 V and 2 uA of
load. Widening the output device to W=10 lowers its VSG, raises X1 and leaves the cascode 0.149 V.

AC analysis after a transient read a 0 V operating point
--------------------------------------------------------
This was a bench fault. Supplies given only as PWL sources have no DC value, so an AC analysis run
after the power-up saw a dead circuit. Every such source now carries a dc value as well.

Error amplifier oscillating near 8 MHz
--------------------------------------
The class-AB stacks of the summing stage first took their current from the GmH signal path, so the
loop signal reached the floating pair's gates. A separate, signal-free copy of MHa (MHC) now feeds
the stacks.

Adaptive bias stuck at zero at power-up
---------------------------------------
With no current in the replica diode MA4, its gate node floated up to VIN and held the drain
cascode MA2 off, which is a stable zero state of the copy loop. A long leak device (MAK) keeps a few
nA in MA4. An L=20 leak gave singular matrices at ss, so it is L=8.

Loop ringing near 10 MHz at 0 pF
--------------------------------
The damping term of equation 1, CQ CL/((2Ca + CM) gmp), vanishes as CL shrinks, and the SKY130
pass device has only about 15 fF of gate-drain capacitance, where the 90 nm device of the paper
had far more. An inner Miller capacitor CGD from VG to VOUT was added. It sits in reedrail_erramp
with the other compensation capacitors.

Signal mirrors at L=4 put poles at 2 to 3 MHz
---------------------------------------------
The folded-cascode and summing-stage mirrors at 50 nA and L=4 placed poles close to the crossover.
They were shortened to L=0.5 to 1.

Instability at 50 uA with 100 pF
--------------------------------
The first core was unstable at 50 uA and 100 pF at every corner, with a 0.35 V limit cycle. Near
1.6 MHz the local Miller loop through V1, VG and VOUT acted as a double integrator. The cascode
capacitors CA and CB sit on current buffers that run at 50 nA, so above 0.33 MHz they added lag,
and CQ's own loop through M7, the M5/M6 mirror and M8 rang near 4 MHz. An extra 200 nA through
the buffers starved the class-AB floating pair and inverted the loop's DC sign, so it was dropped.
The fix takes the damping from CGD (1.2 pF, inner Miller), with CM at 1 pF and CA, CB and CQ cut to
0.1, 0.1 and 0.05 pF. The loop then shows 70 to 99 degrees at every corner in small signal.

Pass device short of 10 mA at ss_cold
-------------------------------------
At W=400 um the pass device gave only 10.4 mA at 0.25 V of VSD with VG at 0.15 V at ss_cold.
W=500 um gives 13 mA.

Copy ratio of the series-stacked replica
----------------------------------------
Ma1 is four series L=0.15 fingers with twelve times the gate area of a single 1/N finger, which
keeps its threshold mismatch small. Its copy ratio moves from 1/1160 to 1/3450 over corners and
load, because the stack does not follow the short-channel pass device in strong inversion. The
ratio is not corrected, since the adaptive share only sets gm1 and the loop keeps its margin over
that range.

Loop gain unreadable with the break at the error amplifier's VOUT pin
---------------------------------------------------------------------
The stability testbench first broke the loop between the rail and the error amplifier's VOUT pin.
Tian's loop gain then read negative at low frequency at every point. The common-gate cells and
the adaptive bias draw from the sense side a current that follows the pass current, so a sense
voltage that rises lowers VG's drive and the current drawn, and the sense side shows a negative
conductance scaled by the amplifier's gain. The compensation capacitors also hung on the sense side,
so the break opened the Miller loops as well and the loop gain carried right-half-plane poles. The
common-gate cells and the adaptive bias now read the rail on their own pin, VSENSE, joined to VOUT
at the pass device like a Kelvin sense, while the capacitors stay on VOUT. The testbench breaks
between the two, refers the phase to a point below the first crossing where the loop integrates,
takes the worst angle to -1 over every unity crossing, and prints the margin negative when the
locus encircles -1. This reading agrees with the transients.

Phase read through a jump of the principal value
------------------------------------------------
A margin read from the principal phase at a crossing near -180 degrees interpolated between +180
and -180 and gave 73 degrees for a loop with none. The phase at a crossing is now read from the
unwrapped curve and only then folded into plus or minus 180 degrees.

Loop-gain sweep too coarse for a sharp resonance
------------------------------------------------
At 40 points a decade the loop measure misread a resonance with a Q of 10 by 12 degrees. The AC
sweeps of the loop benches run at 200 points a decade.

Margin of a loop with phase lead
--------------------------------
A margin taken as 180 degrees plus the phase read 353 degrees for a point with 173 degrees of lead.
The margin is the angle between the locus and -1, so a lead near 180 degrees counts as much as
the same lag. The test deck of the measure keeps that case.

Limit cycle of 250 mV at 50 uA with 100 pF
-------------------------------------------
With the loop stable in small signal at every corner, the rail still fell into a 1.2 MHz cycle of
about 250 mV from power-up at 50 uA and 100 pF (tt and ss_hot at 1.5 V, ff_cold at 1.8 and 1.95 V,
ff_hot at 1.5 V). All of the outer Miller capacitor sat on V1, so its current passed through the
floating pair into V1N, a small node. On a rise of VOUT the summing stage drove VG to VIN within
about 100 ns and turned the pass device off, while on a fall V1 only followed VOUT one to one and VG
came back at about 2 V/us. CM is now split into CMP (V1 to VOUT) and CMN (V1N to VOUT), 0.5 pF each,
which gives the summing stage the same large-signal current gain both ways. A 400 nA limit on M14,
smaller mirror ratios, a larger C16 or CGD, and all of CM on V1N were tried first and did not cure
it. The regulation bench's quiet_rail row and the loadstep bench's quiet_after_step row now watch
for it, since the small-signal margin cannot.

The cycle showed only with the simulator settings of the sign-off command (its .spiceinit sets
ngbehavior=hsa), so design runs go through signoff sim and not through plain ngspice decks.

Supply rejection of -24.5 dB at ss_hot
--------------------------------------
After the Miller split the rejection at 100 kHz and 10 mA was -24.5 dB at ss_hot. The core's own
path dominates, since the buffer's share is below -55 dB. Three tenths of the pass-current copy
now go to each common-gate cell (about 1.5 uA at 10 mA, fifteen times their static current, above
the plan's tenfold cap), which raises gm1 and the loop gain at 100 kHz. The sink headroom still holds
at ss_cold.

Model bench printed 100% from a dead run
----------------------------------------
The model's load-step transient stopped at 0.6 us, and the measures over 58 to 60 us returned 0
instead of failing, so the fit printed an error of 100% from a run that never reached the step.
model/fit.tcl now checks the transient's end time and the settled VOUT before the step, and exits
non-zero when either is wrong.

Model characterisation slow under the sign-off header
-----------------------------------------------------
The characterisation deck of model/fit.tcl ran in under a minute with the kit's .lib call, but with
the sign-off command's header and settings its operating points went through repeated gmin stepping
for more than ten minutes. The model bench is therefore not listed in the sign-off configuration yet,
and model_agreement stays open.

Load step of 219 to 313 mV
--------------------------
With the loop stable, the load step still peaked at 219 mV (ff_cold) to 313 mV (ss_hot) against
150 mV. The old M16 never fired. Its sink sat in triode at rest and loaded N16 with about 0.1 pF, so
N16 rose only 0.18 V during the droop, and with N16 resting at ground a working detector fired about
25 ns into the ramp, too late to matter. M15 did not act either, because the rail rises at only about
0.5 V/us on release and its 50 fF coupling gave 27 nA against a 50 nA bias. M15 and M16 were rebuilt
as step detectors. Two sense gates, each coupled to VOUT and held by a diode, drive a ratioed pair whose
surplus appears after about 25 mV of droop. A follower clamps N16 (and N15) just below turn-on, and a
cascode keeps M16's idle current from following VG. The load step now peaks at 137 to 159 mV.

Detectors conducting at rest under mismatch
-------------------------------------------
With single-finger sense diodes and a ratio of 1.67, one ss_cold mismatch sample idled M16 at
0.63 uA and lost its phase margin (38 degrees), and another idled it at 9 uA. The sense fingers are
now W=2 and the ratio 2.2. A ratio of 2.0 met the load step at every corner but let one ff_cold sample
idle M16 at 0.37 uA with 42.6 degrees of margin, so 2.2 was kept and the load step misses by 6 to 9 mV
at the hot corners.

Detector idle current following the supply
-------------------------------------------
Without a cascode, M16 at L=0.15 idled at 327 nA at ff_hot, and M15 at 561 nA at 10 mA, because the
short channel followed its drain voltage. The cascodes M16C and M15C, a lower clamp and L=0.5 for
M15 brought both under 50 nA.

Kit models binned by width
--------------------------
A single W=4 finger copied only 1.8 times a W=1 finger of the same length, because the kit's models
are binned by width. Every ratio in the detectors is built from equal fingers.

Load step at the hot corners, 156 and 159 mV
--------------------------------------------
With the step detectors in place the load step still missed at ss_hot and ff_hot by 6 to 9 mV. The
NMOS sense capacitor CGN coupled only about half of the rail's fall onto GN, so M16 fired late on
the rise and hardly at all on the slow fall after the release. CGN went from 0.10 to 0.29 pF. More
standing current in the reference buffer's output stage cut the VREFB sag from 30 to 24 mV but did
not move the peak, because VREFB's lowest point comes about 90 ns after the rail's, so it was not
kept.

Load-step bench too coarse for the first dip
--------------------------------------------
The loadstep bench ran with a 10 ns maximum step, and the first dip after the rising edge lasts
about 30 ns. At ss_hot it read 141.6 mV where a 1 ns step reads 157.7 mV. The bench now holds the
step to 1 ns, and the load step is listed as missed at ss_hot.

Load step at ss_hot, shape of the miss
--------------------------------------
The loadstep bench at ss_hot (``signoff sim signoff/reedrail.toml loadstep --corner ss_hot
--samples 0``, schematic, waveform written from the same deck at a 1 ns step) shows why the row
misses there. The rail is left to itself for the first 25 ns of the rise and reaches 1.0425 V at
28.5 ns, when the load has risen by only about 1.4 mA. M16 then fires and the rail overshoots to
1.216 V at 49.5 ns. Two more dips follow, to 1.107 V at 97.5 ns and 1.104 V at 162.5 ns, because the
detector lets go before the main loop has moved VG from 0.975 V to its final 0.385 V. A ramp of
50 mA/us into 100 pF droops by 0.5 S t^2/C, which reaches 150 mV at 24.5 ns, so the row needs a
pull-down that acts within about 20 ns at every corner and holds until VG has arrived.

The same deck, run on to the release with the drain currents of M15 and M16 saved, shows that both
pull devices answer the slope of the rail and not its level. On the release M15 peaks at only
0.44 uA, so the summing stage alone brings VG up (to 1.467 V) and the rail reaches 1.329 V. On the
falling slope after that peak M16 passes 1 uA while the rail is still at 1.252 V and peaks at 13 uA,
pulls VG down to 0.903 V, and the rail then dips to 1.140 V, 830 ns after the release edge, and
climbs back at about 0.06 V/us. The fix is left for the next attempt at the load step, once the
whole circuit is built: M16 qualified by level (VOUT below VREFB) and an M15 that answers
0.5 V/us. The peak currents of M15 and M16 were printed by the loadstep bench while the core was
simulated as a schematic, and are kept in Compensation ("Step detectors M15 and M16").

Supply rejection limited by the adaptive share at ss_cold
---------------------------------------------------------
Raising the adaptive share into the common-gate cells from 3/10 to 4/10 or 5/10 of the copy took
the rejection at ss_hot to -28.7 dB nominal, but two ss_cold samples fell to -17 to -19 dB. The
mirror M5/M6 (then W=0.5 L=1) needed about 1.3 V of VSG at ss_cold, so PG fell and M10 and M4 left
saturation. A resistor under the copy diode MA3 collapsed the operating point at ss_cold, longer
copy fingers spread the 10 mA copy 2.5 to 1 over the corners, and widening both cells starved the
class-AB stacks, which copy the GmH diode (35 degrees at 10 mA). The GmL cell alone now runs at
W/L 5 (W=10 L=2) at the same area, which raised GBW at 10 mA by about 22% at every corner. The
two cells then differ in channel-length modulation, so load regulation rose to 95 uV/mA at tt.

Oscillation at 21 MHz through the cascode gate lines
----------------------------------------------------
In a version with the current buffers at 620 nA (not kept, see below) and twelve fingers each, the cascodes M7 and M8 coupled Y5
and FP into PCAS, and M9 and M10 coupled FN and X4 into NCAS. The mirror and cascodes oscillated
near 21 MHz through the shared gate lines, and VOUT showed 8 to 27 mV peak to peak in the
regulation bench at every corner while the stability bench read 66 degrees or more. Two bias
capacitors, CPC (PCAS to VIN) and CNC (NCAS to VSS), 0.3 pF each, held the lines.

Offset of the faster folded cascode
-----------------------------------
With the buffers at 620 nA, a mismatch of the M5/M6 mirror moves twelve times more current into
V1. With M5 and M6 as W=0.5 L=1 fingers, VOUT at ss_cold and 50 uA spread over 1.156 to
1.240 V (sigma 18 mV). Twelve W=1.5 L=3 fingers each brought the spread to 1.180 to 1.220 V.
Larger sinks MKN and MKP changed nothing.

Ringing of the inner loops behind a good loop margin
----------------------------------------------------
With the faster buffers the loop also closed without CGD, and every margin at the VSENSE break
read 68 degrees or more. The closed-loop output impedance peaked 8 to 13 dB at 50 uA and up to
22 dB at 10 mA, and the regulation bench oscillated at ss_cold with 1.95 V (1.29 V peak to peak).
The inner Miller loops through VG and VOUT are closed on both sides of the VSENSE break, so its
margin cannot show them. That version kept CGD at 0.9 pF. The stability bench now prints the
output impedance's peaking, and the output_peaking row holds it to 6 dB.

Regular-threshold summing drivers
---------------------------------
Moving M13 and MBP1 to pfet_01v8, to give M8 more VDS at ff_hot, left M13 at 10 nA at ss_cold
and 33 degrees of margin at 10 mA. Reverted.

Step detectors at 50 nA
-----------------------
Running the sense diodes at 50 nA with the copies' finger counts unchanged cut the detectors'
rest current from 3.3 to 0.8 uA, but the load step rose to 180 (tt) and 205 mV (ss_hot). A
weak-inversion copy needs n UT ln 4, about 50 mV more gate swing, for the same pull-down current
at a quarter of the rest current, which is some 75 mV more droop on this ramp. A larger CGP,
a cascode under M16K and 10 and 22 fingers in M16P and M16K won back only part of it (176 mV at
ss_hot), M16 with 48 fingers limit-cycled, and a flipped-voltage-follower sense limit-cycled with
M16 at 2.4 uA. With the faster current buffers the 50 nA detectors also put the rail into a
200 mV cycle after the step, with M16 conducting microamps at rest.

Current buffers at 620 nA cost the ground-current row
-----------------------------------------------------
The faster buffers (matched sinks MKN and MKP at FN and X4, the floating pair and cascodes at twelve
fingers, CMP and CMN at 0.35 pF, CGD at 0.9 pF, CQ at 0.3 pF) made the loop depend on the paper's
capacitors. Without CQ, CA and CB the lightest-load margin fell to 31.5 degrees, and the worst
nominal margin was 59.4 degrees. They raised the ground current at tt, 1.8 V and 50 uA from 5.25 to
6.39 uA, and with CQ at 0.22 pF and two-finger M13 and M14, which cured a ringing load release at
ss_hot, to 6.83 uA. The step detectors could not give the current back. Every cut of their rest
current below about 3 uA cost 10 to 50 mV of load step (100 nA sense diodes, 187 mV at ss_hot and a
421 mV dip at ss_cold; three and five fingers in M16P and M16K, 172 mV at ss_hot), and halving the
buffer sinks with a seven-finger floating pair gave 6.00 uA with 161.5 mV at ss_hot. The buffers
were therefore not kept at that current. They now run at 150 nA (see the last sections).

Load release set by M16 firing late
-----------------------------------
On the slow fall after a release M16 fired while the rail was still about 50 mV high, pulled VG down,
and the rail rose again to 1.36 V at ss_hot. M16Q, a copy of the GmH output that grows about e-fold
for every 26 mV that VSENSE sits above VREFB, now sinks from N16 and holds M16 off while the rail is
high. With it M16K dropped from eleven to nine fingers, and the clamp stacks from 100 to 25 nA. At
three M16Q fingers, or with CGP at 0.141 pF, one tt mismatch sample fell into a 190 mV cycle at
50 uA, so M16Q has four fingers and CGP stays at 0.138 pF. Sense diodes at 100 nA gave a 120 mV
cycle at tt and ss_hot, because the slower sense gates let M16 fire on every slow fall.

Stack sink copied from the N stack
----------------------------------
Feeding the P stack from a copy of MBN1, so that MBD, MBX, MBPD and MBNS could go, took the margin at
ss_cold and 10 mA from 55 to 42.6 degrees. The likely path is V1N's signal reaching BNX through the
gate of MFN, which was not proven. MBD stays as a signal-free reference, and MHN, a twin of MHC,
feeds the N stack directly instead of the MBX/MBPD/MBNS mirror.

Q-reduction loop over mismatch at 100 nA buffers
------------------------------------------------
With the buffers at 100 nA, CQ had to be 0.3 pF to hold the peaking, and its own loop through M7,
the mirror and M8 goes unstable near 0.38 pF. Mismatch spreads gm2 by 0.5 to 1.7 times, so tt
samples fell to -11.6 degrees and oscillated at 1.8 MHz, which showed as 6.06 and 6.82 uA of ground
current. The buffers now run at 150 nA with a lower gm2 and CQ at 0.25 pF.

Class-AB current at 10 mA with a wider floating pair
----------------------------------------------------
A three-finger floating pair raised M13's current at 10 mA to 1.7 times its former value, because the
buffer sinks do not follow the adaptive bias. CQ's loop, whose gain follows gm2, then went unstable
above 0.3 pF at ss_hot and 10 mA. The pair has two fingers.

Mirror loop at Y5 ringing at 4.3 MHz
------------------------------------
With M5 and M6 as W=1 L=1 fingers, the local loop of M7 and M5 that CQ loads at Y5 rang at 4.3 MHz
and put 7.5 mV of ripple on the rail at tt and 10 mA, while the stability bench read 43 degrees at
ss_hot and 0 pF. The gate capacitance of W=1.5 L=3 fingers on PG damps it.

Q reduction and supply rejection
--------------------------------
CQ at 0.3 pF couples more of the supply ripple on VG into V1, and the rejection at ss_hot, 10 mA and
100 kHz fell from -28.2 to -27.8 dB. CQ is 0.25 pF with CGD at 0.8 pF. At 0.22 pF the output
impedance at ff_hot peaked by 6.6 dB, and at 0.35 pF eight of 30 samples at ss_hot and 10 mA went
unstable, so the window is narrow.

Oscillating mismatch sample with the wider CGN on the nested Miller loop
------------------------------------------------------------------------
With CGN at 0.58 pF on the nested Miller compensation (CGD 1.2 pF, buffers at 50 nA), sample 15 of
the ground-current run at tt oscillated at about 5.6 MHz with 38 mV peak to peak at 50 uA, and the
row read 9.25 uA. The stability bench read 59.3 degrees and 5.8 dB of peaking for that sample, so
neither view saw it. The cause was not traced. The circuit with the paper's compensation reads 3.90
to 5.89 uA over the same samples. The quiet_rail row is judged on the nominal die only, so an
oscillating sample shows first as ground current.

Scratch decks and mismatch draws
--------------------------------
Operating-point decks copied from the sign-off runs without their closing parameter block ran at
1.8 V and 50 uA whatever the run said, and showed M8 in triode at ss_hot when it was not. Note also
that the mismatch draws follow the device order in the netlist, so adding a device reshuffles every
later draw, and sample numbers cannot be compared across circuits.

Limit cycle at rest at ss_hot with 10 and 30 pF
-----------------------------------------------
The load-step sweep showed the rail at ss_hot with 10 pF and 30 pF in a cycle of about 170 mV at
12.5 MHz at 50 uA after the power-up, with M16 averaging 5.9 uA. From the DC operating point a
2 mA kick of 100 ns starts it and kicks of 200 uA or less die away, so the stability bench (70
degrees, no peaking) cannot show it. The likely cause, from scratch decks, is a fight between M16
and the summing stage's pull-up. M16 pulls VG down, the rail overshoots on 10 pF, CMN drags V1N up
and turns MFN off, and V1N comes back down only at M9's 150 nA, so M14 and M11 keep pulling VG up
while the rail falls and M16 fires again. CGD at 1.0 pF ended the cycle but took
phase_margin_mismatch to 43.7 degrees at ff_cold. The fix is M16H, a twin of M14 that sinks from
N16, so M16 is held off while the summing stage pulls VG up. Its rest current widens the dead zone,
so M16B1 went to one finger to set N16 some 25 mV higher. The row quiet_at_rest reads the rail
before the first step at 0, 10, 30 and 100 pF. It now reads at most 0.0009 mV at the five corners
(make loadstep-sweep) and 0.0005 mV over the crossings (make crossings), and the load step at
100 pF improved at every corner, ss_hot from 149.9 to 147.0 mV.

Corner offsets follow the width of an instance
----------------------------------------------
The first extraction of the drawn core lost 5 degrees of margin at ss_cold, 10 mA and 100 pF with
every wiring capacitor taken out (59.6 on the schematic, 54.7 extracted). The operating points
agreed within a few millivolts. Swapping devices one group at a time between the schematic and the
extracted netlist put most of it on M12. The kit's corner offsets follow the instance's width, not
its finger width, so M12 written as W=2 with four fingers reads 26% more current at ss than the
four 0.5 um fingers that the extraction gives, and 18% less at ff. M16 as 24 fingers of 1 um in one
instance reads 41% more at ss than as 24 instances. The extracted core is the one that is signed
off, and the compensation was set again on it. The schematics still write multi-finger devices as
one instance, so their corner figures for narrow fingers are not to be trusted.

Ringing of the Q-reduction loop on the extracted core
-----------------------------------------------------
The drawn core with the schematic's values read 10.9 degrees on one mismatch sample at ff_cold,
with the output impedance peaking by 31 dB at 2.2 MHz, and 39.6 degrees on one at ss_cold. Taking
the wiring capacitors out of scratch copies of the run put the ringing on the local loop of CQ
through M7, the M5/M6 mirror and M8, with PCAS (30 fF of wiring) and PG (23 fF) the nets that made
it ring. Decoupling PCAS to VIN made it worse. The gm cell was redrawn with PCAS's column beside VSS
and the loop nets on short tracks (PCAS 22 fF, PG 17 fF), which brought that sample to 44.2 degrees,
and the ss_cold sample stayed low with no wiring at all. The compensation was then set on the
extracted core: CMP and CMN 0.5 pF, CGD 0.7 pF, CQ 0.3 pF, a 7 um2 gate capacitor on PG, and CGN
down to 0.34 pF to stay inside the MIM budget. The worst of 30 samples at ss_cold and ff_cold is
now 56.2 degrees, and 60.1 at ss_hot with 10 mA.

Load step on the extracted core
-------------------------------
The first extraction read 208.7 mV at ss_hot against 147.0 mV on the schematic. With every wiring
capacitor taken out it read 162.8 mV, and the rest of the loss is the weaker narrow fingers of M16
at ss. N16 was worth about 1 mV per fF, and its devices were spread over 56 um with a pad and a
stub on every finger. The detector was redrawn with the N16 devices together, gates joined on li,
and CGN and CGP at the right end of the capacitor row, which took N16 from 31 to 23 fF, GP from 50
to 42 fF, and the step to 191.6 mV. About 16 fF of N16 is the devices' own contacts. The row stays
open, and the next attempt at it is a circuit change.

Stubs of two nets shorted in a channel
--------------------------------------
In the first draw of the control cell a stub rising from one row and a stub falling from the next
landed at the same x in the channel between them and shorted VIN to NBIAS and VG to NBIAS. DRC
cannot see a short, and LVS reported shorted ports. The cell scripts now stop with an error when
stubs of two nets overlap on met2.

Cell names of the GDS
---------------------
Magic names a cell after the path that it is saved to, so the first GDS had a top cell called
build/layout/reedrail_core, and getcell could not read the groups back. The top script saves from
inside build/layout and puts the folder on Magic's search path.

Fault builds that the layout refused
------------------------------------
Two first planted faults in the capacitor table did not build into a layout. CGD typed at CQ's size
made Magic refuse a second generated capacitor on an exact copy of itself, because every generated
cell was dropped at the origin before it was moved. Any smaller CGD lowered the capacitor row, and
the top-plate straps no longer had 3.3 um each below the top channel, which stopped the script.
Generated cells are now dropped far from the drawing, and the highest straps may rise above the
top channel, so a change of size redraws with no edit to the layout.

Model twins left in saturation by their first ramp
--------------------------------------------------
The first characterisation applied every ramp to one twin of the regulator, whose gate is held and
whose loop is therefore open. After the first 250 mV droop the twin's integrator stayed at its limit,
and the core's gate current read 5.6 uA and then 27 uA at rest, so every later ramp was measured from
a wrong point. Each large ramp now has a twin of its own, and the small steps come before it.

Model ringing at light load with the twins' linear path
-------------------------------------------------------
With gm2 and the direct share taken from the twins' 2 mV droop alone, the model's loop at 50 uA and
100 pF rang in a limit cycle of about 0.5 V. The twins hold the gate, which opens the inner loops
through the gate and the outer Miller capacitors, so that measurement cannot set the closed loop. gm2
and the direct share are now fitted to the reference regulator's answer to small load steps, and the
core's held answer to its own gate (ggate) is taken from the twins' gate steps.

Model dip too shallow at 0 pF
-----------------------------
The pass device's gate-drain capacitance was first read from the drain's current with the gate
driven. BSIM gives the drain part of the channel charge, so that read 0.15 pF against 0.02 pF from
the gate's side, and the model's gate followed a falling rail too closely (0.74 of its fall against
0.57 in the transistors). The model's undershoot at tt and 0 pF read 128 mV against 186 mV. The
capacitance is now read from the gate's current with the drain driven.

Pull-down law fitted on one ramp rate
-------------------------------------
A law fitted on the 10 mV/ns ramp alone turned the model's pull-down on within 2 ns of its threshold.
At 0 pF the rail falls at some 35 mV/ns, and the transistors' pull-down is still off 4 ns into a
50 mV/ns ramp. The detector's node now slews at a fitted rate, and the law is fitted on ramps of 10
and 50 mV/ns and on a held 60 mV droop step together.

Characterisation started before the slow corners rested
-------------------------------------------------------
At ss_cold with 100 pF the regulator's output sat at 0.68 V until 13.5 us and settled near 18 us, so
a 2 mV droop applied at 16.9 us read as -29 mV. The characterisation's first step is now at 20 us,
and the reference regulator's small load steps have 1.7 us or more to ring out before the next.

Model agreement traded between 0 and 100 pF
-------------------------------------------
The twins measure the pull-down with the gate held and the rail ramped straight, and the closed loop
does neither. Every law fitted on them left at least one point of the model's row outside 20 percent,
and each variant moved the misses between points. The best, the one in the model now, reads 20.0 %
at ff_hot with 0 pF and 23.2 % at ss_hot with 100 pF, and 0.5 to 14.1 % elsewhere. These did worse
at one of the two points or both (figures at ss_hot with 100 pF, then at ff_hot with 0 pF):

- a strong-inversion loss in the pass device's current and the gate's answer carried through the
  integrator instead of a conductance (24.5 % at ss_hot with 100 pF, 19.8 % at ff_hot with 0 pF);
- the slow ramp weighted double (18.9 % and 25.2 %), or each ramp weighted by how near its rate lies
  to the rail's (32.1 % and 18.5 %);
- the law's search started from six points and the best kept, which fits the twins more closely
  (28.2 % and 20.6 %, and 21.0 % at tt with 100 pF);
- a scale on the pull-down fitted to a 2 mA load step of the closed loop, which the model could not
  follow at all (53 to 113 percent rms).

At ss_hot with 100 pF the model's first dip matches, and its gate ends the dip 30 mV higher than the
transistors', so the rail cannot recover before the load ramp ends and the second dip sets the figure.
Those figures are of the circuit before the step detectors were changed. With the same law fitted
on the circuit of commit f19987e, CI read 27.2 % at ff_cold with 100 pF, 24.6 % at ss_cold with 0 pF,
22.8 % at ff_hot with 0 pF and 20.3 % at ss_cold with 100 pF, and 0.07 to 11.8 % elsewhere. On
commit d775544, with M16K at 1.6 uA and CQ at 0.32 pF, ``make check`` reads 26.4 % at ss_cold with
0 pF, 19.9 % at ff_hot with 0 pF and 0.4 to 15.8 % elsewhere.

Model laws not built as the detectors
-------------------------------------
On commit d775544 the model's undershoot missed the transistors' by 26.4 % at ss_cold with 0 pF.
Its pull laws still had the form of the detectors before they were rebuilt: a linear memory of the
deviation, a slew-limited lag and a threshold in volts. Probes in the drains of M16C and M15C, on
scratch copies of the model bench's load-step deck for nominal dice, showed three causes:

- At 0 pF the first dip lasts some 6 ns, and the old law fired 1 to 2 ns before M16, which waits
  until N16 has crossed its dead zone.
- After the dip the rail rises back, and M16 goes on pulling 1 to 4 uA for 100 ns, because GP's
  diode forgets a fall quickly and the rise after it only at its bias's slew. The old law gave 0.1
  to 0.4 uA there.
- Between the dips the rail at 0 pF sits where the pass device carries the load at the gate the loop
  has reached, and the EKV fit missed the pass current by 5 to 7 % between 1 and 5 mA at ss_cold,
  which put the model's rail some 70 mV lower at nearly the same gate.

The laws are now built as the detectors are (Behavioural model, "Structure"), and the pass device
has a mobility loss. Three tries on the way failed:

- A sense gate with a share, a rate and a slope of its own: only two of their ratios reach the
  current, and the fitted values wandered between corners. The gate is now counted in units of the
  slope.
- A clamp written as a floor at 0: in the Verilog-A the firing node rested a few mV above it, and a
  release law fitted with a width near 1 then held the gate up, so the model never powered up at
  ss_cold. The clamp is now a diode of the node's own, and the width is bounded.
- A third twin with a 50 mV/ns rise and a held 60 mV rise at heavy load, for the release law: the
  gate pin showed no excess on the fast rise and an excess that grew for 120 ns on the held one,
  and M15 carried at most 2 uA in every twin at tt. The excess on the 10 mV/ns rise is the summing
  stage's, so the twin was taken out and the release law stays fitted on that rise.

The model bench of signoff sim over every corner, in a scratch folder, and then ``make check`` on
commit 7f4297c read the model within 4.5 to 11.6 % of the transistors at all ten points.

Model's rejection printed from a failed operating point
-------------------------------------------------------
The model bench's rejection deck loaded the model with an ideal 10 mA source. At ff_hot the model's
DC solution failed to converge and landed near -1e10 V, and the deck still printed a rejection of
-51 dB at 1 kHz from that point. The deck now loads the model with a resistor, prints VOUT at rest
and stops when it lies outside 1.17 to 1.23 V. At ff_hot with 100 pF it now reads -89.0 dB.

Limit cycle after a load release at light load
----------------------------------------------
With the light load drawn by an ideal current sink, the rail on the extracted core stayed in a cycle
of 150 to 260 mV at 5 to 11 MHz after a release from 10 mA to 50 uA: 188.9 mV at ff_hot with 10 pF
in the release bench, and 16 of 30 mismatch samples at ss_hot with 30 pF (157 to 265 mV). The
24 kohm light load of the other benches damps the nominal dice, and quiet_after_step read only the
nominal die at 100 pF, so no row saw it.

Every period had three parts. M16 fired late in a fall and went on pulling VG down after the rail
had turned, so the pass device overshot the rail. The summing stage's pull-up M11 then drove VG
above its rest level and turned the pass device off, and the rail fell at the load's 50 uA until
M16 fired again. M16 kept pulling because M16K copied GN. On a fall GN follows the rail down with
its diode off and recovers only at its 200 nA bias, so after a long fall M16K stayed off and the
rest current of M16P alone drove M16 at some 24 uA until the rail had climbed back.

These were tried on copies of the extracted netlist, in a shortened release bench that reads the
rail 3 to 8 us after the release, at ff_hot with 10 pF, at tt and ss at 85 C and 1.95 V with
10 pF and on eight cycling mismatch samples at ss_hot with 30 pF:

- M16H at four times its size rested at ff_hot, but three ss_hot samples still cycled at 228 to
  262 mV. The load step at ss_hot rose from 192.3 to 196.5 mV.
- M16 at 16 of its 24 fingers left two of eleven cases in a cycle (206 and 18 mV), and at 12
  fingers rested but read 207.3 mV of load step at ss_hot.
- An ideal clamp that held VG at most 0.1 V above its rest level left a 121 mV cycle.
- M16K on a fixed current, so that M16 reads GP alone, rested, but the load step rose to 253 mV
  at ss_hot and 186 mV at ff_cold. CGP at 0.28 pF brought it to 203 and 143 mV, and at 0.42 pF
  to 193 and 135 mV, but one sample then rang for 7 us.
- With M15K also on a fixed current, CGP at 0.38 pF and CGN at 0.10 pF, one sample still cycled
  at 180 mV. Four fingers of M16H (W=1, L=1) ended it on every case run, but the output
  impedance at ff_hot, 50 uA and 100 pF then peaked by 6.28 dB against the 6 dB of
  output_peaking. The NBIAS track, new in the channel under the detector rows, also lay beside
  V1N and was moved away.
- A single short M16H (W=1, L=0.25) held the peaking at 5.88 dB, but two samples cycled again.
  Eight regular-threshold M16H fingers did the same. Fewer M16 fingers lower the detector's gain
  without touching the peaking: at 20 fingers one sample still cycled, and 18 fingers rested on
  every case run.

The detectors then took M16K and M15K as fixed currents from NBIAS and PBIAS, so that each reads
only the sense gate that follows its own edge's slope, CGP at 0.38 pF and CGN at 0.10 pF (the MIM of
the two is unchanged), a short M16H, and M16 and M16C at 16 fingers. The load step at ss_hot went
from 192.5 to 185.8 mV. make release-mismatch on commit 490b735 found all 120 samples at rest, but on
commit f19987e, whose netlist order draws other dice, sample 21 at ss_hot with 30 pF and the sink
stayed in a 178 mV cycle, and at 177.4 mV with the adaptive share back at 3/10 (a copy of its deck).

Forty samples at ss_hot with 30 pF and the sink, run by signoff sim on the release bench in a
scratch folder on the extracted core of f19987e, found samples 21 and 39 in cycles of 178 and
173 mV, and the same two dice cycle at tt and ff_hot. M16 fired on every period. The slope of fall
at which M16 fires is set by the excess of M16K, M16Q and M16H over M16P at rest, which the
follower M16F carries. A 0 V probe in M16F's drain read 0.27 to 0.85 uA over the 40 dice (mean
0.60 uA, sigma 0.14 uA), lowest on sample 39, while the rail with the pass device off falls at
1.7 mV/ns on 50 uA and 30 pF. Sample 21 read 0.47 uA but rests with VOUT 18 mV low. On copies of
the extracted netlists of the two dice at ss_hot with 30 pF:

- M16P at four or three fingers rested both, but the load step at 100 pF rose from 185.8 to 209.3
  and 239.0 mV at ss_hot and from 133.3 to 151.3 and 174.1 mV at ff_cold, past the limit at the
  one corner where it holds. M16 at 20 and 26 fingers won back less than 6 mV of it.
- Three more fingers in the replica M16B2 set N16 40 mV lower at rest and left both dice in a
  cycle (184 and 179 mV), so the rest level of N16 is not what lets M16 fire.
- M16 at 14 fingers left sample 39 at 128 mV, and M16Q at six fingers left it at 173 mV.
- M16K at eight fingers rested both dice and the other 38, for 8.0 mV more load step at ss_hot
  and 5.5 mV at ff_cold, the least of the changes that rested both.

M16K now has eight fingers, 1.6 uA, which raises the excess to 0.87 uA on the nominal die at ss_hot
and the ground current by 0.2 uA. make release-mismatch, extended to tt, ss_hot and ff_hot with 20,
30 and 50 pF and the sink, and to ss_hot with 100 pF and with the 24 kohm light load, found all 480
samples at rest on commit 2e108a2, at most 0.0028 mV peak to peak. CQ then went to 0.32 pF ("Output
impedance peaking with M16K at 1.6 uA"), and on commit d775544 the same record again finds all 480
at rest, at most 0.0030 mV (Load release over mismatch). In ``make check`` on that commit the load
step at 100 pF reads 194.0 mV at ss_hot and 138.9 mV at ff_cold, and the ground current 4.96 uA
nominal and 5.83 uA at worst over 30 samples.

Latch-up tap distance after the detectors were redrawn
------------------------------------------------------
M16K and M15K, redrawn as single long-channel devices, took the place of shorter pieces and
pushed the far fingers of M16K and the second half of M15 more than 15 um from the nearest tap of
their own kind, which the core's DRC reports as LU.2 and LU.3. The layout was changed without the
core's DRC being run again. A p tap now stands between M16K and M15N and an n tap between M15C and
M15K. The p tap is 1.5 um long, which keeps its stub in the channel below clear of the well tap of
the clamp stack under it.

Supply rejection over mismatch at the edge of its limit
-------------------------------------------------------
With two taps added to the core, the extraction numbered the devices in another order, and the
30 fixed seeds drew other dice: psr_100k_mismatch read -24.79 dB at ss_hot (3 of 30 samples
outside -25 dB) against -25.19 dB before, with the nominal die unchanged at -26.15 dB. The row
had sat about 2 sigma inside its limit (the 300-sample record had 6 of 300 outside), so it passed
or failed by the draw. MAL and MAH now copy 4/10 of the pass-current replica into each
common-gate cell instead of 3/10, which raises gm1 at 10 mA. On copies of the extracted netlist
the 30 samples at ss_hot moved from a mean of -26.12 dB (worst -24.79) to -27.61 dB (worst
-26.31), and at ss_cold from -27.74 to -29.30 dB. An earlier try at 4/10 had cost two ss_cold
samples their mirror headroom ("Supply rejection limited by the adaptive share at ss_cold"); the
mirror M5/M6 has been enlarged since, and the 30 ss_cold samples hold. The worst phase margin at
10 mA fell from 59.6 to 55.5 degrees (ss_cold, 100 pF).

Output impedance peaking with M16K at 1.6 uA
--------------------------------------------
With M16K at eight fingers, CI on a clean clone of commit b5d480d read output_peaking at 6.042 dB at
ff_hot, 50 uA and 100 pF against the 6 dB limit, from 5.798 dB with seven fingers, and the two
planted faults that this row catches could then catch nothing. On copies of that run's stability
deck, seven fingers read 5.805 dB, and seven fingers with an ideal 200 nA sink on N16 read
5.979 dB, so about two thirds of the rise comes from the larger excess at rest and the rest from
the extra finger's capacitance on N16. Raising the follower's reference (M16B1 at W=0.5 or L=1,
M16B2 at L=0.3) moved the peak by under 0.02 dB, M16H at W=0.5 by 0.01 dB and MPG at L=2.5 or 4.5
by under 0.08 dB. CQ moved it most: 6.60, 5.80, 5.71 and 5.54 dB at a side of 11.5, 12.5, 12.6 and
12.8 um. CQ is now 0.32 pF (12.6 um), and the stability bench on the extracted core of commit
d775544 reads 5.696 dB at ff_hot and a worst margin of 56.1 degrees (ss_cold, 10 mA, 100 pF); 30
mismatch samples at ss_hot, 10 mA and 100 pF, where CQ's own loop went unstable near 0.35 pF on the
schematic, keep at least 59.8 degrees with no peaking (signoff sim in a scratch folder).

Cycles after a release at the top of the input range
----------------------------------------------------
make release-mismatch ran the slow corner only at 1.5 V, so no record saw the slow, hot die at
1.95 V. Run there (ss models, 85 C, resistors and capacitors high, VIN at 1.95 V), the release to a
50 uA sink left dice of the circuit of commit c5dff6c in cycles of 204 to 232 mV: signoff sim on the
three ss_hot_1v95 rows of records/release_mismatch.toml (commit 7b28975) found sample 18 at
232.4 mV of 40 with 20 pF, and samples 18 and 50 at 204.4 and 203.6 mV among the first 95 of 120
with 30 pF, where the run was stopped to free the machine. The 40 samples with 50 pF, run
afterwards on their own row, all rested.

The hold margin of the droop detector, the excess that M16F carries at rest, fell with the input:
M16P (L = 0.35 um) copies the diode MGP at a drain-source voltage that grows with VIN, while M16K
is long. On the nominal die at ss and 85 C it read 0.87 uA at 1.5 V and 0.74 uA at 1.95 V, and on
sample 119 0.44 and 0.28 uA (0 V probes on copies of the extracted core, outside the project's
benches). In the cycles of samples 18 and 119 every pull-up by M15 turned the pass device fully
off, the rail fell at the sink's full 1.7 mV/ns with 30 pF, which fires M16 whatever its margin,
and the steep rise after M16's pull fired M15 again. A larger margin shortens M16's pull, but on copies of the extracted
netlist, in the release bench at 30 pF and 1.95 V and the loadstep bench at 100 pF (an added device
shifts the seeds' draws of the devices after it, so the dice named are near but not always the
same):

- An ideal cascode on M16P (a low-threshold PMOS gated by PCAS) held the margin within 4 % over
  the input range and raised it by 0.12 uA at 1.5 V and 0.22 uA at 1.95 V. Samples 18 and 50
  rested, sample 119 stayed at 194.5 mV, and the load step at ff_cold rose from 138.9 to 149.4 mV.
  A regular-threshold cascode, which leaves M16P only 0.25 V, rested sample 119 but read 165.4 mV
  at ff_cold.
- An ideal 0.25 uA sink on N16 beside the cascode rested sample 119. CGP at 0.44 and 0.51 pF with
  the cascode brought the load step at ff_cold to 146.2 and 143.6 mV but left sample 119 cycling.
  MGP at two fingers and M16P at ten rested it but read 151.8 mV at ff_cold.
- The cascode with M16K at seven fingers read 144.2 mV at ff_cold, but sample 119 cycled, also
  with M15K at four, five or six fingers, and with M16K at seven and a half fingers (146.9 mV at
  ff_cold) and M15K at four.
- M15K at four fingers without the cascode left samples 18, 50 and 119 in cycles.
- The cascode with M16K at seven fingers and M15 at six of its eight fingers rested samples 18,
  50, 100, 115 and 119 at 30 pF and sample 119 at 20 pF and at 1.5 V, and read 192.8 mV at ss_hot
  and 144.2 mV at ff_cold. M15 at four fingers did the same on sample 119.

The circuit now has the cascode M16PC, M16K at seven fingers (1.4 uA) and M15 and M15C at six
fingers. On its extracted core the nominal margin reads 0.74 and 0.71 uA at ss and 85 C, 1.5 and
1.95 V, and 0.69 and 0.64 uA at ff and -20 C. In ``make check`` on commit 489c0ae every row met
before is still met, and the load step at 100 pF reads 191.8 mV at ss_hot and
143.4 mV at ff_cold (194.0 and 138.9 mV on d775544); the ground current reads 4.73 uA nominal and
5.48 uA at worst over 30 samples.

The change does not end the cycles. make release-mismatch on commit 489c0ae (Load release over
mismatch) finds every sample at rest at ss_hot, tt and ff_hot, but at ss_hot_1v95 sample 10 cycles
with 20, 30 and 50 pF (238.6, 213.8 and 176.2 mV), and samples 56 and 62 with 30 pF (129.1 and
205.2 mV): 5 of 200 runs, against 3 of the 175 run on c5dff6c. The seeds draw other dice in the new
netlist order, so the two counts tell only that the rate has not fallen. Sample 10 carries an excess
of 0.53 uA at 1.95 V, about 1.3 sigma under the mean; on a copy of its netlist at 30 pF an ideal
0.25 uA sink on N16 rested it, while M15 at four or three fingers (the others' gates tied to VIN,
which keeps the draw order) left the cycle at 213.6 mV, and V1N rose on every period, so the
summing stage's pull-up seems to turn the pass device off there on its own. So the dice at the top
of the input range need some 0.25 uA more excess than the circuit gives them at 1.95 V, 0.71 uA
nominal at ss and 85 C, against 0.74 uA before the change.
The cascode did flatten the excess, but paying for its rise with M16K's eighth finger left the level
at 1.95 V where it was, and an excess of 0.96 uA there (M16K at eight fingers with an ideal cascode)
read 149.4 mV of load step at ff_cold, at the limit, because ff_cold also runs at 1.95 V. At the same
excess at ff_cold (0.64 uA) the circuit with the cascode reads 4.5 mV more load step there than the
one without; the cause of that was not traced. The next attempt has to raise the excess at ss and
85 C without raising it at ff and -20 C, or speed the load step at ff_cold by other means; the
cycle stays listed in signoff/pending.

Cycles after a release on typical dice at 55 and 85 C
-----------------------------------------------------
The release record ran tt only at 27 C and 1.8 V, and hot dice only at ss with 1.5 and 1.95 V and at
ff with 1.95 V. The die of sample 10, which cycled at ss_hot_1v95, also cycled after a release to a
50 uA sink on typical transistors at 55 and 85 C with the nominal 1.8 V input, and on slow ones at
85 C and 1.8 V. records/release_mismatch.toml now runs ss_hot_1v8, tt_55, tt_hot and tt_hot_1v95
as well. On the extracted core of commit fa73f3d, ``signoff sim`` on the new rows with
``--samples 12`` found sample 10 in a cycle at ss_hot_1v8 with 30 pF (212.8 mV), tt_55 with 30 pF
(197.8 mV), tt_hot with 30 pF (200.9 mV) and tt_hot_1v95 with 20 and 30 pF (228.1 and 197.6 mV); the
other 115 runs rested.

In the cycle the pass device goes fully off after each overshoot, the rail falls at the sink's full
slope, and M16 fires near the reference level, pulls VG 0.15 V past its rest and starts the next
overshoot, about every 0.2 us. While the rail falls, M16Q's level hold-off and the rest excess hold
M16 off; M16Q's current grows e-fold per n kT/q of VSENSE over VREFB, so when hot it holds M16 off
only while the rail stands higher, and M16 fires earlier on the fall. Sample 10 rested at 27 C with
less rest excess (0.50 uA, 0 V probe on M16F at tt and 1.8 V) than it cycled with at 85 C
(0.55 uA), so no single excess divides resting dice from cycling ones over temperature; a hot die
needs more of it than a cold one.

Tried on copies of the extracted netlist of fa73f3d (release bench at 30 pF, loadstep bench at
100 pF on the nominal die at ff_cold, 143.4 mV before; added devices come after the draws of the
core's own):

- M16H doubled rested sample 10 at tt_55, tt_hot, tt_hot_1v95 and ss_hot_1v8 with 30 pF and at
  ss_hot_1v95 with 20 pF for 0.4 mV at ff_cold, but left it cycling at ss_hot_1v95 with 30 pF
  (215.1 mV), and samples 56 and 62 there too. M16H at three and four times left sample 62 cycling.
- M16Q doubled with one finger less in M16K (the same rest excess) read 143.9 mV at ff_cold, but
  left samples 10 and 62 cycling at ss_hot_1v95 with 30 pF. M16Q at six fingers (146.2 mV) did
  not rest sample 62 either, and M16K at eight fingers read 148.7 mV.
- MGP and M16P at L = 0.7 um, against mismatch of the mirror, left sample 62 cycling and read
  147.8 mV at ff_cold.
- Sample 62 rested with an ideal sink of 0.75 uA on N16 but not with 0.5 uA.
- A regular-threshold sink on BNX, the low-threshold diode of the class-AB stack, grows with
  temperature and rested samples 10, 56 and 62, but BNX follows the adaptive bias, so it grew
  during the load step: 160.3 mV at ff_cold. On its own 100 nA low-threshold diode, a 66 um wide
  sink rested them too but read 157.9 mV, from its drain capacitance on N16.
- With a long, narrow diode (MTD, W/L 0.42/4) the same current needs a sink a few um wide. At
  3.5 um it carried 0.10 uA at ff and -20 C, 0.24 uA at tt and 27 C, 0.45 uA at tt and 85 C and
  0.56 uA at ss, 85 C and 1.95 V on the nominal die, rested samples 10 and 56 at ss_hot_1v95 and
  read 146.8 mV at ff_cold, but left sample 62 cycling. At 4.7 um with M16K at six fingers, which
  takes 0.2 uA away at every corner, it rested samples 10 and 56 at ss_hot_1v95 and sample 10 at
  tt_hot and at tt and 27 C, and read 143.2 mV at ff_cold and 210.2 mV at ss_hot (191.8 mV
  before), but left sample 62 at 216.9 mV.

That attempt was drawn: MTP (100 nA from PBIAS), MTD and MT (W = 4.8 um in three fingers) beside
M16H, and M16K at six fingers. Its core passed DRC and LVS in signoff run
signoff/reedrail_core.toml. On its extracted core MT carried 0.13 uA at ff and -20 C, 0.29 uA at tt
and 27 C, 0.41 uA at 55 C, 0.56 uA at 85 C and 0.66 uA at ss, 85 C and 1.95 V on the nominal die,
and the excess read 0.55, 0.74, 1.02 and 1.10 uA at ff and -20 C, tt and 27 C, tt and 85 C and ss,
85 C and 1.95 V (0 V probes on copies of the netlist). ``make check`` was stopped before its end,
with these load steps at 100 pF: 142.6 mV at ff_cold, 169.5 at tt, 171.1 at ss_cold, 184.2 at ff_hot
and 206.1 at ss_hot, and 4.90 uA of ground current at tt; the rows after them were not read. The
row of the extended record at ss_hot_1v95 with 20 pF, samples 1 to 12 in the new netlist order,
found sample 5 in a cycle of 254.8 mV; no other row of the record was run on it. With a die still
cycling at the top of the input range, 14 to 19 mV more load step at ss_hot and ff_hot, and
neither make check nor the record complete, the circuit of commit fa73f3d stands, and the cycles
stay listed in signoff/pending at every point where the record found them. The next attempt can
start from MT, whose rise with temperature the load step at ff_cold does not pay for, and has to
win back the load step at ss_hot and ff_hot, where MT adds most.
