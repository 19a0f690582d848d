Behavioural model
=================

model/reedrail.va models the whole regulator between VIN, VSS, VREF and VOUT. It is compiled with
OpenVAF and is continuous in time. The model bench (``tclsh model/fit.tcl``, bench ``model`` of
signoff/reedrail.toml) fits it at every corner from the transistors, the extracted core included, and
then runs the same load step on the model and on the transistors. Its row, model_agreement, holds the
undershoot of the two within 20 percent at 0 and 100 pF.

Structure
---------

- Pass device. EKV drain current with forward and reverse parts, so it enters triode at low VSD,
  DIBL as a threshold shift and a mobility that falls with the overdrive (theta). Its gate-source
  capacitance follows VSG between the two rest loads, and its gate-drain and drain capacitances are
  constant.
- Core capacitance. The core's pins carry a gate-to-rail capacitance (cmiller, mostly CGD), a gate
  capacitance to ground (cgate) and a rail capacitance (crail).
- Error amplifier. The error is VREF plus the loop's offset less VOUT. A class-AB first stage drives
  an integrator, which gm2 turns into gate current. A direct share (jump) stands for the outer Miller
  path, and a conductance (ggate) for the core's answer to its own gate through CQ. gm1, gm2, jump,
  ggate and the offset move between their light and heavy values with the adaptive bias, which
  follows the pass current with a lag (tau_bias).
- Droop pull-down and release pull-up. Each is a law of its own on VG, built as the step detectors
  are (M16 reading GP, M15 reading GN):

  - Sense gate. The sense capacitor moves the gate by a share of the rail's fall (for the pull-up,
    its rise), and the gate's diode pulls it back. The gate is counted in units of the diode's slope,
    so the diode's current over its rest (the ratio) is its exponential: sensitivity is the
    capacitor's share over that slope, and recovery the bias over the gate's capacitance and the
    slope. The diode answers a fall exponentially and a rise at no more than its bias's slew, so
    the gate forgets a fast fall quickly and a rise after it slowly.
  - Hold and firing node. The copy of the ratio is set against the fixed hold current (threshold,
    in units of the copy's rest: M16K, M16Q and M16H against M16P). What is left charges the
    firing node (firing per second) between two diodes: the clamp, which feeds the hold's surplus
    at rest, and the output diode, which takes the copy's surplus once the node has crossed its dead
    zone. The node is scaled so that the dead zone is 1, and width is both diodes' slope.
  - Output. The gate current is a gain on the output diode's current that saturates at a limit.

The first stage's exponent and the integrator are bounded, because neither node of the circuit can
leave its range and the model's power-up would otherwise run away. These bounds are the model's own
and are not fitted.

Fit
---

One transient of the transistors carries the characterisation. It powers up a reference regulator
and two twins of it with the 10 us input ramp, as the benches do, so no figure rests on a DC solve
of the bias loops. Each twin copies the reference regulator's gate and rail through ideal sources,
so it rests at exactly the same point, and a source in series with its rail or gate applies a
deviation. A pass device driven alike takes its own currents out of the twin's, which leaves the
core's pin currents. A twin's loop is open, so a large ramp drives it into saturation. For that
reason each large ramp has a twin of its own, and the small steps come first.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Measurement
   * - ispec, vth, slope, dibl, lambda, theta
     - DC curves of the pass device alone at VOUT of 1.2 and 1.0 V, from 20 uA to 12 mA
   * - cgs, cgd, cdb
     - AC of the pass device alone at the two rest gates; cgd from the gate's current with the
       drain driven, because BSIM gives the drain part of the channel charge
   * - cmiller, cgate, ggate
     - 10 mV gate step of a twin at light load (charge on the gate and rail pins, then the gate
       pin's held current), and at heavy load for ggate
   * - crail
     - rail pins' charge over the first 8 ns of the 10 mV/ns droop ramp, less cmiller
   * - offset
     - reference regulator's VOUT at rest at 50 uA and at 10 mA
   * - iq1, gm1
     - rest current of the sense pin and its step for a 2 mV droop of a twin, at both loads
   * - tau_bias
     - settling of the sense pin after a 100 mV gate step of a twin at light load
   * - gm2, jump
     - the reference regulator's answer to small load steps (25 uA at light load, 1 mA down at
       heavy load), which the model repeats
   * - down law
     - core's gate current during droop ramps of 10 and 50 mV/ns and a held 60 mV droop step at
       light load, less cmiller's share and the linear path; each segment's miss counts against its
       own peak, so the held step's few microamperes weigh as much as a ramp's tens
   * - up law
     - core's gate current during a rise of 10 mV/ns at heavy load, less the same shares

The twins hold the gate, so the inner loops through the gate and the outer Miller capacitors are
open there. That is why gm2 and jump are fitted on the closed loop: with the twins' slope alone the
model rang at light load.

Limits of the model
-------------------

- The pulls are fitted on twins whose gate is held and whose rail is ramped straight, and the closed
  loop does neither. In the ``make check`` run of 489c0ae the model's undershoot lies within 4.7 to
  11.9 % of the transistors' at all ten points, and below it at every one: by 7 to 14 mV at 0 pF
  and by 15 to 20 mV at 100 pF.
- The droop law follows M16's current in the closed loop only as far as the twins teach it. Scratch
  copies of the model bench's load-step deck at six nominal points (tt, ss_cold, ff_hot and ff_cold
  at 0 pF, ss_cold and ss_hot at 100 pF) read M16's current through a 0 V source in its drain. Fed
  the same rail, the law of that run's fit peaks 8 % below to 20 % above M16, and its mean over the
  20 to 120 ns after the step is 1.3 to 2.9 times M16's.
- The model's supply rejection at 100 kHz and 10 mA reads 18 to 24 dB better than the transistors'
  in the ``make check`` run of 489c0ae. Its gate follows VIN only through the fitted capacitances,
  and the ripple that the reference buffer and the core's own supply nodes carry has no path in it.
  make model-psr records how far it lies off.
- The release law is fitted on one rise of 10 mV/ns at heavy load, so its parameters differ widely
  between corners. What the gate pin shows there beyond the linear path is mostly the summing
  stage's: on the same kind of probe M15 carries at most 2 uA in the twins at tt, and under 1 uA
  through the whole load step at the six points above. The overshoot after a release is printed
  without a bound, and the model's is 7 to 61 mV larger than the transistors' in the same run.
