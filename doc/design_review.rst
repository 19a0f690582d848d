Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand from the kit's model cards and ran no simulation. A second review of the plan, also
made without simulation, added R10. Each finding below changed the plan, and no limit was eased. The last column names the row,
bench or run that covers the case today, and the later work where the cover is not built yet.

G1 to G4 come from the review of the drawn core, which read the layout scripts and reran the
regulation, supply-rejection and load-step benches on the extracted core with fixed seeds. The circuit has not changed for any of them yet. G2 and G3
are covered by 300-sample records that state their yield, and G1 and G4 are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 50 uA to 10 mA in 200 ns at 100 pF, tt and hot. The rail droops 150 mV within 24.5 ns,
       when VG must already have fallen about 135 mV (0.2 pC on the pass gate). The common-gate
       cells start from 100 nA and draw their current through VREFB, which sags, and the adaptive
       bias needs about 200 ns.
     - severe
     - Droop pull-down M16 on VG, driven by a step detector that reads VOUT through coupling
       capacitors, off at rest. The loadstep bench prints the VREFB sag and the VG swing.
     - load_step at every corner on the extracted core, met at ff_cold and missed at the other four
       (listed in signoff/pending); loadstep.vrefb_sag_mv and loadstep.vg_swing_mv are printed
       without a bound
   * - R2
     - ss_cold, 1.5 V. With pfet_01v8 mirror loads the buffer's input drains have no saturation
       margin, and nfet_01v8_lvt inputs make it worse.
     - severe
     - nfet_01v8 input pair with pfet_01v8_lvt mirror and output device. The first-stage output
       must stay 0.1 V above the tail while the output device sources the common-gate cells.
     - buffer_headroom (refbuf.headroom_mv of at least 100 mV, every corner, 10 mA),
       buffer_phase_margin, function at ss_cold
   * - R3
     - ss_cold, 1.5 V and 1.95 V, 10 mA. With pfet_01v8 common-gate devices the diode gates fall
       100 to 240 mV once the adaptive current flows, and the sinks under them leave saturation.
     - severe
     - pfet_01v8_lvt common-gate pairs, adaptive share capped near ten times the static current,
       headroom shown with 10 mA at both ends of the input range.
     - sink_headroom (regulation.sink_vds_min_mv of at least 100 mV at 1.5 and 1.95 V, every
       corner), dropout, mismatch, function
   * - R4
     - 50 uA, 100 pF, 85 C. Equation 8 of the paper assumes the pass device in strong inversion.
       At an inversion coefficient near 0.1 its gm is I/(n UT), about a quarter of the square-law
       value, so the minimum stable load is several times what the equation gives.
     - severe
     - Equations 7 and 8 recomputed with gmp from a kit DC sweep (benches/kit_gm.sp), in their
       weak-inversion form, in doc/compensation.rst.
     - phase_margin at 50 uA; the load sweep from 10 uA to 10 mA at tt and ff_cold
       (make loadsweep, recorded in doc/loadsweep.rst)
   * - R5
     - 10 mA, 100 kHz. The buffer's path and the core's own path to VOUT both rise near
       +90 degrees, so their magnitudes add. A Miller buffer whose Cbuffer couples VIN gives
       about -15 dB alone.
     - severe
     - Each path budgeted at -33 dB. The buffer is compensated through a current buffer.
       The psr bench prints VREFB's ripple beside VOUT's.
     - psr_100k at every corner, vrefb_psr_100k (psr.vrefb_100k_db of at most -33 dB)
   * - R6
     - ss_cold, 10 us VIN ramp. An ideal current-source load pulls the unpowered rail volts
       below ground.
     - severe
     - Every transient bench powers up into a resistive load and switches any current source on
       only after VIN and VOUT are up.
     - startup_output, startup_bias and the power-up of every transient bench
   * - R7
     - ff_hot. A start-up branch that never turns off doubles the bias and still reads settled, and a
       bias stuck at zero reads 0 us.
     - severe
     - The startup bench prints the start-up branch current at the end and the bias current against
       its design value, and reports 1000 us when the final bias is under 10 nA.
     - startup_bias; startup_off and bias_window at every corner
   * - R8
     - 50 uA, 0 pF. The bare rail is about 0.35 pF, where equation 6 would ask for 16 pF of CQ and
       its assumption that CL is much larger than C2 fails.
     - moderate
     - CQ sized at 100 pF. The 0 pF case judged from the full denominator of equation 1 and by
       simulation.
     - phase_margin at cload = 0
   * - R9
     - tt, 1.8 V, 50 uA. An uncascoded Ma1 sits at 1.35 V of VSD against 0.6 V on the pass device,
       and DIBL raises its share five to fourteen times. At 10 mA its own branch was left out of
       the current budget.
     - moderate
     - Ma1's drain cascoded to VOUT, N of about 2000, both ground currents recounted.
     - ground_current_light, ground_current_heavy
   * - R10
     - 50 uA, -20 C, 100 pF. A single 1/N finger of 0.06 um^2 has a threshold sigma near 30 mV. In
       weak inversion a 2-sigma die copies about 190 nA instead of 25 nA, gm1 rises, and the
       minimum stable load of equation 8 passes 50 uA. Phase margin was only run without mismatch.
     - severe
     - Ma1 built from four series-stacked fingers, W=0.75 L=0.15 each, with twelve times the gate
       area of a single 1/N finger at the same current ratio.
     - phase_margin_mismatch (30 samples at 50 uA and 100 pF, ss_cold and ff_cold, worst
       46.5 degrees)
   * - F1
     - 10 mA, 100 pF, 30 samples. ss_hot read -26.4 dB nominal and -23.7 dB on its worst sample at
       100 kHz, and ss_cold and tt missed on one sample each. A sample whose VOUT sits high pushes
       the pass device deeper into triode at 1.5 V, and a low adaptive share loses GBW.
     - severe
     - GmL at W/L 5 (W=10 L=2, same area), which raised GBW at 10 mA by about 22% at every
       corner. Nominal -28.2 dB or better at every corner.
     - psr_100k; psr_100k_mismatch (30 samples at ss_hot, worst -27.0 dB)
   * - F2
     - tt, 1.8 V, 50 uA, 30 samples: 4.39 to 6.35 uA against 6 uA. The step detectors took about
       3.3 uA at rest.
     - severe
     - M16K from eleven to nine fingers with the level hold-off M16Q, clamp stacks at 25 nA. With
       the faster current buffers, paid for inside the class-AB control, and M16H, 5.00 uA nominal
       and 3.97 to 5.98 uA over 30 samples, so the row has 0.02 uA of room. Cutting the sense diodes to 50 or 100 nA cost 25 to 50 mV of
       load step and was not kept.
     - ground_current_light; ground_current_mismatch
   * - F3
     - ss_hot, 100 pF. M15 peaked under 0.5 uA on the release, and M16 fired on the falling slope
       while the rail was still above 1.2 V.
     - severe
     - M16Q holds M16 off while VSENSE sits above VREFB, and CGN at 0.58 pF makes M16 fire earlier.
       With the faster current buffers and M16H the row was met on the schematic at every corner,
       ss_hot by 3.0 mV, and on the extracted core it misses (L2). M15 is unchanged.
     - load_step; the peak currents of M15 and M16 were printed on the schematic and are recorded
       in Compensation ("Step detectors M15 and M16"), because the extraction renumbers the
       devices
   * - F4
     - ss_hot, single step: 227.6 mV at 0 pF and 185 mV with steps 1 us apart at 100 pF.
     - moderate
     - A recorded sweep of rail capacitance and dwell. The row is stated at 100 pF, so the sweep
       is a record and gates nothing. At ss_hot it reads 223.7 mV at 0 pF, and a second step 1 us
       after the first reads at most 140.0 mV. The sweep showed a limit cycle at rest at ss_hot
       with 10 and 30 pF. M16H, a twin of M14 that holds M16 off while the summing stage pulls VG
       up, ended it, and the row quiet_at_rest now holds the rail at rest.
     - make loadstep-sweep ("Load step against rail capacitance and dwell"); quiet_at_rest
       (at most 0.0009 mV at every corner)
   * - F5
     - Every corner. Without CA, CB and CQ the worst margin fell only from 59.3 to 55.3 degrees,
       because the current buffers run at 50 nA.
     - severe
     - The buffers run at 150 nA, paid for by a direct feed of the N stack and a two-finger
       floating pair, with CM 0.7 pF, CQ 0.25 pF and CGD 0.8 pF. Without CQ, CA and CB the margin
       at ff_hot, 50 uA and 100 pF falls to 16.9 degrees, and without CQ the closed loop peaks by
       15 dB. The closed-loop output impedance is printed and held by a row of our own.
     - output_peaking (worst 5.6 dB at ff_hot); the fault cq_left_out; make compensation-share
   * - L1
     - Extracted core, ff_cold, 50 uA, 100 pF, 30 samples: 10.9 degrees on one sample with 31 dB
       of output peaking, and 49.0 degrees nominal at ss_cold, 10 mA.
     - severe
     - PCAS and the Q-reduction loop nets on short tracks, then CM 1.0 pF, CGD 0.7 pF, CQ 0.3 pF and
       a gate capacitor on PG, set on the extracted core. Worst nominal 59.5 degrees, worst sample
       56.2 degrees.
     - phase_margin, phase_margin_mismatch, core_phase_margin (signoff/reedrail_core.toml)
   * - L2
     - Extracted core, ss_hot, 100 pF: the load step read 208.7 mV against 147.0 mV on the
       schematic, mostly from the wiring of N16 and the narrow fingers of M16.
     - severe
     - Detector nets redrawn short. The row stays listed with its extracted figure, and the next
       attempt is a circuit change.
     - load_step (listed in signoff/pending)
   * - L3
     - Every corner but tt. A multi-finger device written as one instance takes the corner offsets
       of its whole width, so the schematics misjudge narrow fingers at ss and ff.
     - moderate
     - Sign-off simulates the extracted core. The schematics are not changed, and their corner
       figures for narrow fingers are marked as not to be trusted.
     - every row on the extracted core; Design failures, "Corner offsets follow the width of an
       instance"
   * - L4
     - A layout slip that DRC accepts: CQ lined up with the other capacitors puts Y5 on the VOUT bus.
     - moderate
     - LVS against the schematic in the core's own configuration.
     - the fault cq_on_vout_bus (signoff/reedrail_core.toml)
   * - G1
     - Extracted core, ss_hot, 100 pF, 50 uA to 10 mA in 200 ns: 192.5 mV, all on the rising edge
       (161.6 mV at tt). The rail falls freely for 22 ns, and M16 conducts nothing until 25 ns and
       peaks at 43.6 uA at the 31.5 ns minimum. The detector parks N16 about 160 mV below its
       replica, so M16 idles near 18 nA and needs 0.35 to 0.4 V of gate swing to reach 40 uA.
     - severe
     - None yet. The pull-down must reach about 20 uA by 15 ns and 50 uA by 20 ns without firing at
       rest, which asks for a pull pair on VG that rests at its working point and is driven in
       current mode, with a mirror-image pull-up for the release. It comes with the next circuit
       change of the step detectors.
     - open: load_step, listed in signoff/pending at 191.8 mV at ss_hot on the extracted core
   * - G2
     - Extracted core, ss_hot, 10 mA, 100 pF, 300 samples. The 30-sample row passes at -25.19 dB,
       but the tail crosses -25 dB. Nominal is -26.17 dB, 1.2 dB inside the limit where F1 asked for
       3 dB. Misses go with a high VOUT, as in F1, and VG follows only about half of VIN at
       100 kHz, so the loop has little gain there.
     - severe
     - MAL and MAH copy 4/10 of the replica into each cell instead of 3/10, which raises gm1 at
       10 mA: nominal -27.52 dB at ss_hot, 30 samples at worst -25.79 dB (``make check`` on
       commit 489c0ae). The 300-sample record was not run again on this circuit.
     - make mismatch300 ("Mismatch, 300 samples"): 6 of 300 samples above -25 dB, worst
       -24.68 dB on sample 269, mean -26.18 dB, sigma 0.545 dB, so the limit lies 2.2 sigma from
       the mean; psr_100k_mismatch over 30 samples
   * - G3
     - Extracted core, tt, 1.8 V, 50 uA, 300 samples. The 30-sample row passes at 5.91 uA, but the
       tail exceeds 6 uA. Nominal is 5.00 uA against the 4.5 uA that F2 asked for. On the worst
       sample the core rises from 3.81 to 5.30 uA, 1.43 uA of it in the GP sense branch (the MGP
       diode, W=2 L=0.35, with its copies M16P and M15K, whose ratio reads 7.3 against 5.6).
     - severe
     - M15K is now a fixed current from PBIAS (G5), no longer a copy of MGP, and M16K is at
       1.4 uA (G7): nominal 4.73 uA, 30 samples at worst 5.48 uA (``make check`` on commit
       489c0ae). The 300-sample record was not run again on this circuit.
     - make mismatch300 ("Mismatch, 300 samples"): 7 of 300 samples above 6 uA, worst 6.816 uA on
       sample 212, mean 5.07 uA, sigma 0.436 uA, so the limit lies 2.1 sigma from the mean;
       ground_current_mismatch over 30 samples
   * - G4
     - A threshold gradient across the gm row. MLA and MLB share one centroid, but MHA and MHB are
       single W=5, L=4 devices 28.6 um apart, mirrored about the row's centre. A linear gradient g
       (process, or heat from the 3 to 7.5 mW of the pass device beside the core) gives GmH an
       offset of g times 28.6 um, and about half of it reaches VOUT. The layout notes called the
       row common-centroid.
     - moderate
     - MHA and MHB as two W=2.5, L=4 fingers each, interleaved about the centre as MLA and MLB are,
       with MHC and MHN kept symmetric. The layout notes now say what the row is.
     - open until the GmH pair is redrawn interleaved. The kit has no gradient model, so no row or
       run can show the offset.
   * - G5
     - Release to a 50 uA sink, 10 to 50 pF: 150 to 260 mV cycles.
     - severe
     - Each detector reads its own edge; M16K, M15K fixed; CGP 0.38 pF; M16 16 fingers.
     - quiet_after_release; make release-mismatch
   * - G6
     - Model against transistors, ss_cold, 0 pF: undershoot 26.4 % apart.
     - moderate
     - Pull laws built as the detectors (sense diode, hold, dead zone); pass device with mobility loss.
     - model_agreement at all ten points
   * - G7
     - Release to a 50 uA sink, 20 to 50 pF: dice cycle at ss, 85 C, 1.8 and 1.95 V, and at tt, 55 and 85 C.
     - severe
     - Cascode M16PC; M16K 1.4 uA; M15 six fingers. A hold-off growing with temperature was tried. Not enough.
     - open: make release-mismatch rows at ss_hot_1v95, ss_hot_1v8, tt_55, tt_hot, tt_hot_1v95
