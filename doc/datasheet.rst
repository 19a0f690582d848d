reedrail datasheet
==================

reedrail is an output-capacitorless low-dropout regulator for the always-on domain of a SKY130
power-management chip. It regulates VOUT to 1.2 V from a VIN of 1.5 to 1.95 V, for loads of 50 uA
to 10 mA with up to 100 pF on the rail, and needs no capacitor off chip. The 1.2 V reference comes
from outside. The loop is the three-stage flipped-voltage-follower regulator of Boanloo and Yavari
("A Low-Power High-Gain Low-Dropout Regulator for Implantable Biomedical Applications", Sections 2
and 3), compensated with the paper's Miller, cascode current-buffer and Q-reduction capacitors and
an inner Miller capacitor of our own.

There is no divider. The common-gate input pairs take VOUT on their sources and the buffered
reference VREFB on their partners, so the output sits at VREFB plus the loop's offset and no trim
is applied.

::

    VREF ─► reedrail_refbuf ─VREFB────────────────┐
                                                   ▼
    reedrail_bias ─NBIAS PBIAS NCAS PCAS─► reedrail_erramp ─VG─┬─► reedrail_pass ─┬─► VOUT
                                           Gm cells, folded     │    (pfet_01v8)    │
                                           cascode, summing,    │                   │
                                           M15, M16, CMP CMN    │                   │
                                           CGD CA CB CQ         │                   │
                                                ▲   ▲           │                   │
                                                │   └ ABL ABH ◄─ reedrail_abias ◄───┤
                                                └──────── VSENSE ◄──────────────────┘
    reedrail_core = reedrail_erramp + reedrail_abias, the unit drawn in Magic

Ports
-----

The regulator as a whole, cell reedrail:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
   * - VIN
     - supply
     - 1.5 to 1.95 V
   * - VSS
     - ground
     - 0 V
   * - VREF
     - input
     - 1.2 V from an external reference, loaded by MOSFET gates only
   * - VOUT
     - output
     - 1.2 V, 50 uA to 10 mA, 0 to 100 pF

reedrail_core is the drawn hard block. The reference buffer, the bias generator and the pass
device stay schematics, and the integrator wires them to the core as spice/reedrail.spice does.
Its ports, in subcircuit order:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
   * - VIN
     - supply
     - 1.5 to 1.95 V
   * - VSS
     - ground
     - 0 V, the only ground of the core
   * - VOUT
     - inout
     - the rail at the pass device's drain, where every compensation and sense capacitor returns
   * - VREFB
     - input
     - 1.2 V from reedrail_refbuf, which must source the common-gate cells' current
   * - VG
     - output
     - gate of reedrail_pass, at tt and 1.8 V about 1.21 V at 50 uA and 0.72 V at 10 mA
   * - NBIAS
     - input
     - gate of the 100 nA NMOS reference diode of reedrail_bias (unit W = 1 um, L = 4 um)
   * - PBIAS
     - input
     - gate of the 100 nA PMOS diode of reedrail_bias
   * - NCAS
     - input
     - NMOS cascode bias, 0.2 V above NBIAS at 100 nA
   * - PCAS
     - input
     - PMOS cascode bias, a W = 2 um, L = 1 um replica under a 0.2 V drop from VIN
   * - VSENSE
     - input
     - the rail as read by the common-gate cells and the adaptive bias, joined to VOUT at the pass
       device

VSENSE is a Kelvin sense and carries the current of the common-gate cells. It must be joined to
VOUT at the pass device on a wire of its own, while the capacitors stay on VOUT. The feedback input
FB of reedrail_refbuf is joined to VREFB. Sign-off assumes 20 fF of wiring on VG, 60 fF on VOUT and
15 fF on VREFB between the blocks.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - as the testbenches apply it
   * - VIN
     - 1.5 to 1.95 V
     - through 1 ohm, ramped from 0 V in 10 us in every transient bench
   * - temperature
     - -20 to 85 C
     - at the corners below
   * - VREF
     - 1.2 V
     - through 10 kohm, ramped with VIN over the same 10 us
   * - load current
     - 50 uA to 10 mA
     - a resistor through the power-up (24 kohm for 50 uA, 120 ohm for 10 mA), and an ideal
       source added once the rail is up. The release bench draws the 50 uA from an ideal sink
       instead, turned on at 20 us, because a resistor adds 42 uS of damping to the rail that a
       current-source load does not give
   * - load edges
     - 200 ns
     - 50 uA to 10 mA and back at 60 and 80 us (loadstep) and at 30 and 50 us (release), a
       10 us ramp at 100 us (regulation)
   * - rail capacitance
     - 0 to 100 pF
     - on VOUT, in addition to the bare rail of about 0.35 pF

The worst figures below are taken over these five corners. The output error and the sinks'
headroom are also run at both ends of the input range at every corner, and the dropout row at
1.5 V.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VIN
     - temperature
     - resistors, capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.5 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.5 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.95 V
     - -20 C
     - low
   * - ff_hot
     - ff
     - 1.95 V
     - 85 C
     - low

Electrical characteristics
--------------------------

Every column comes from one run of ``make check``, the test command that .ci/run calls, on commit
489c0ae on 2026-12-26, the tt column from the same run's table of values (build/signoff/reedrail/spec/values.csv),
except where a row names a longer record. In that run the core is simulated as extracted from its
layout, and the reference buffer, the bias generator and the pass device as schematics. Mismatch
figures are the worst of the 30 samples that sign-off runs, unless they name a longer record.

.. list-table::
   :header-rows: 1
   :widths: 20 18 11 15 20 9 7

   * - figure
     - conditions
     - tt
     - worst of five corners
     - over mismatch
     - limit
     - source
   * - output error from 1.2 V
     - 50 uA and 10 mA, 1.8 V
     - 0.87 mV
     - tt only
     - not recorded
     - 18 mV
     - extracted core
   * - output error from 1.2 V
     - 50 uA and 10 mA, 1.5 and 1.95 V
     - 1.04 mV
     - 3.13 mV (ff_hot, 1.5 V)
     - not recorded
     - 30 mV
     - extracted core
   * - output at 10 mA
     - 1.5 V
     - 1.1999 V
     - 1.1994 V (ss_cold)
     - next row
     - at least 1.17 V
     - extracted core
   * - output at 10 mA over mismatch
     - ss_cold, 1.5 V
     - not run at tt
     - ss_cold only
     - 1.215 V (sample 16), 1.188 V at the low end (sample 28); over 300 samples of the earlier
       circuit 1.1834 to 1.2142 V (note 1)
     - 1.15 to 1.25 V
     - extracted core
   * - load regulation
     - 50 uA to 10 mA
     - 115 uV/mA
     - 267 uV/mA (ff_hot)
     - not recorded
     - 1 mV/mA
     - extracted core
   * - ground current
     - 50 uA, 1.8 V
     - 4.73 uA
     - tt only
     - 5.48 uA (sample 26); over 300 samples of the earlier circuit a mean of 5.07 uA, sigma 0.44
       uA, 7 of 300 over 6 uA (note 1)
     - 6 uA
     - extracted core
   * - ground current (stretch)
     - 10 mA, 1.8 V
     - 22.1 uA
     - tt only
     - not recorded
     - 40 uA
     - extracted core
   * - supply rejection at 100 kHz
     - 10 mA, 0 and 100 pF
     - -30.1 dB
     - -27.5 dB (ss_hot)
     - -25.79 dB at ss_hot (sample 1); over 300 samples of the earlier circuit a mean of -26.18 dB,
       sigma 0.55 dB, 6 of 300 outside -25 dB (note 1)
     - -25 dB
     - extracted core
   * - supply rejection at 100 kHz
     - 50 uA, 0 and 100 pF
     - -13.2 dB
     - not measured
     - not measured
     - none
     - extracted core
   * - supply rejection at 1 kHz (stretch)
     - 50 uA and 10 mA, 0 and 100 pF
     - -53.6 dB (50 uA)
     - tt only
     - not measured
     - -45 dB
     - extracted core
   * - loop phase margin
     - 50 uA and 10 mA, 0 and 100 pF
     - 65.2 deg (10 mA, 100 pF)
     - 56.1 deg (ss_cold, 10 mA, 100 pF)
     - 51.3 deg at ss_cold, 50 uA, 100 pF (sample 4), and 57.9 deg at ff_cold (sample 4)
     - at least 45 deg
     - extracted core
   * - unity-gain frequency
     - 100 pF
     - 0.28 MHz at 50 uA, 2.00 MHz at 10 mA
     - not recorded
     - not recorded
     - none
     - extracted core
   * - closed-loop output impedance over the bare 100 pF, peak
     - 50 uA and 10 mA, 100 pF
     - 4.8 dB (50 uA)
     - 5.77 dB (ff_hot, 50 uA)
     - not recorded
     - 6 dB
     - extracted core
   * - peak output deviation on a load step
     - 50 uA to 10 mA and back, 200 ns edges, 100 pF
     - 165.2 mV
     - 191.8 mV (ss_hot), missed at every corner but ff_cold (143.4 mV)
     - not measured
     - 150 mV
     - extracted core
   * - peak-to-peak output at steady load
     - 50 uA and 10 mA, 100 pF
     - 0.0001 mV
     - 0.0020 mV (ff_cold, 1.5 V)
     - not recorded
     - 2 mV
     - extracted core
   * - peak-to-peak output at 50 uA after the power-up
     - 0, 10, 30 and 100 pF
     - under 0.0001 mV
     - 0.0010 mV (ss_cold, 100 pF)
     - not measured
     - 2 mV
     - extracted core
   * - peak-to-peak output 15 to 20 us after a release to 50 uA from an ideal sink
     - 0, 10, 20, 30 and 100 pF
     - 0.0016 mV
     - 0.0016 mV (tt, 0 pF)
     - every sample at rest at ss_hot, tt and ff_hot (note 2): at most 0.0027 mV at ss_hot (20, 30,
       50 and 100 pF with the sink, 30 and 100 pF through 24 kohm), 0.0029 mV at tt and 0.0013 mV
       at ff_hot (20, 30 and 50 pF with the sink). At ss_hot with a 1.95 V input 1 of 40 samples
       stays in a cycle with 20 pF (238.6 mV), 3 of 120 with 30 pF (129.1 to 213.8 mV) and 1 of 40
       with 50 pF (176.2 mV), and sample 10 also cycles at 55 and 85 C on typical dice and at 85 C
       with 1.8 V on slow ones (Limits of use); those points are open
     - 2 mV
     - extracted core
   * - output settling after the input ramp, into 1.17 to 1.23 V
     - 50 uA and 10 mA, 100 pF
     - 0.78 us
     - 4.44 us (ss_cold, 50 uA)
     - not measured
     - 20 us
     - extracted core
   * - bias settling after the input ramp, within 10 percent
     - 50 uA and 10 mA, 100 pF
     - 5.50 us
     - 7.77 us (ss_cold, 10 mA)
     - not measured
     - 20 us
     - extracted core
   * - model against transistors, load-step undershoot
     - 0 and 100 pF
     - 5.4 % (0 pF), 9.4 % (100 pF)
     - 11.9 % (ff_cold, 100 pF)
     - not applicable
     - 20 percent
     - model and extracted core
   * - model's load-step undershoot
     - 0 and 100 pF
     - 163.0 mV (0 pF), 149.6 mV (100 pF)
     - 193.3 mV (ss_hot, 0 pF)
     - not applicable
     - none
     - model
   * - model's supply rejection
     - 10 mA, at 1 kHz and 100 kHz
     - -94.1 dB and -54.0 dB (100 pF)
     - -85.4 dB at 1 kHz and -45.3 dB at 100 kHz (ss_hot, 0 pF)
     - not applicable
     - none
     - model

Notes to the table:

#. ``make mismatch300`` (Mismatch, 300 samples), 300 samples each of the regulation bench at ss_cold
   and 1.5 V and at tt and 1.8 V, and of the psr bench at ss_hot, 10 mA and 100 pF, made on
   2026-12-25 on the extracted core with the circuit and benches of commit 1871fff. That circuit
   had the earlier step detectors and 3/10 of the adaptive copy in each common-gate cell, and the
   record has not been run again on this one.
#. ``make release-mismatch`` (Load release over mismatch), 40 samples of the release bench at tt,
   ss_hot and ff_hot with 20, 30 and 50 pF and the 50 uA from an ideal sink, at ss_hot with
   100 pF and with the 50 uA through 24 kohm, and at ss_hot_1v95 (ss_hot with a 1.95 V input) with
   20 and 50 pF and the sink, and 120 samples there with 30 pF, made on 2026-12-26 on the extracted
   core of commit 489c0ae, the circuit of this datasheet. The record now also holds ss_hot_1v8,
   tt_55, tt_hot and tt_hot_1v95; of those, only samples 1 to 12 have been run (``signoff sim`` on
   their rows with ``--samples 12``, 2026-12-30, the same circuit), and the whole record has not been
   run again.

The yield against the specification is not known to be 100 percent. The 300 samples of note 1, on
the earlier circuit, had 7 dice over 6 uA at tt (97.7 percent pass) and 6 dice outside -25 dB at
100 kHz at ss_hot (98.0 percent pass), 2.1 and 2.2 sigma from the means, and the output at ss_cold
within 1.15 to 1.25 V on all 300, 8.4 sigma inside. On this circuit only the 30 samples of the
``make check`` run stand: 5.48 uA and -25.79 dB at worst, with the ground-current limit 3.2 sigma
and the rejection limit 4.1 sigma from their means, and 51.3 degrees of phase margin at ss_cold,
50 uA and 100 pF, 3.2 sigma above 45 degrees. Apart from the release record of note 2, at 40 or
120 samples a point, no other row has been run over more than 30 samples on this circuit.

The inner rows of sign-off are all met in the same run. They hold the common-gate sinks' headroom
(257.6 mV at ss_cold, 1.95 V, against 100 mV), the reference buffer's headroom (230.4 mV against
100 mV) and phase margin (72.7 degrees against 45), the ripple on VREFB at 100 kHz (-52.4 dB
against -33 dB), the rail after the load step (0.0015 mV peak to peak against 2 mV), the start-up
branch current (0.0036 nA against 1 nA) and the final bias current (0.784 of its 100 nA design
value at worst, against 0.7 to 1.5), and the model's fitted gate-to-rail capacitance (0.67 pF at
ff_cold against at least 0.55 pF). The same run signs off reedrail_core alone with zero DRC errors
in both decks, an LVS match and 67.1 degrees of margin at 50 uA and 100 pF.

Typical curves
--------------

The curves are written by ``make plots`` (tools/plots.tcl over gnuplot) on commit 3b97237,
2026-12-26, each from its bench run through ``signoff sim records/plots.toml``, on the circuit
before M16PC was added, M16K went from 1.6 to 1.4 uA and M15 from eight to six fingers; they have
not been drawn again on the circuit of this datasheet, whose figures are in the table above. The
transistor curves come from the extracted core with the other blocks as schematics. The model's
curves in the supply-rejection figure come from the record of ``make model-psr`` on commit
7f4297c, the model of this datasheet fitted to that earlier circuit. The histogram comes from the
300-sample record of ``make mismatch300`` (note 1), made on the earlier circuit of commit 1871fff.

.. figure:: plots/loop_gain.png

   Loop gain and phase at the VSENSE break, at 50 uA and 10 mA with 100 pF, at tt and ss_hot.

.. figure:: plots/load_step.png

   VOUT through the 50 uA to 10 mA step and back with 200 ns edges, with 100 pF at tt and ss_hot
   and with 0 pF at ss_hot.

.. figure:: plots/psr.png

   Supply rejection on VOUT against frequency at tt, 50 uA and 10 mA with 100 pF, transistors
   against the model. The model reads far better rejection than the transistors below 1 MHz.

.. figure:: plots/startup.png

   VIN, VOUT and the bias current through the 10 us input ramp, at tt and ss_cold, 50 uA and 10 mA.

.. figure:: plots/dropout.png

   VOUT against VIN at 10 mA, VIN falling slowly from 1.95 V, at tt, ss_hot and ss_cold.

.. figure:: plots/load_regulation.png

   VOUT against load current from 50 uA to 10 mA, raised slowly, at every corner.

.. figure:: plots/mismatch_histogram.png

   VOUT at 10 mA over 300 mismatch samples at ss_cold and 1.5 V, with the 1.15 and 1.25 V limits.

.. figure:: layout.png

   reedrail_core as drawn (147.7 um by 129.8 um), from the GDS of ``make layout`` by ``make
   layout-picture`` on 2026-12-26, from the layout scripts and device tables of commit 489c0ae.

Behavioural model
-----------------

model/reedrail.va is a Verilog-A model of the whole regulator, compiled with OpenVAF: an EKV pass
device with a mobility loss and its capacitances, the core's pin capacitances, a class-AB first
stage into an integrator, the adaptive bias with its lag, and a droop pull-down and a release
pull-up on VG built as the step detectors are: a sense gate held by its diode, a copy set against a
fixed hold current, and a firing node that crosses a dead zone before the pull acts. The model bench
(``tclsh model/fit.tcl``) fits every parameter at each corner from the transistors, the extracted
core included, and runs the same load step on both (Behavioural model, Fit). The model's undershoot
lies within 4.5 to 11.6 percent of the transistors' at all ten points, and below it at each (table
above). The model reads the supply rejection at 100 kHz and 10 mA 18 to 24 dB better than the
transistors in the same run, so its spectrum is no design figure (``make model-psr`` records how far
it lies off). The load step over 0 to 100 pF on the model is recorded by ``make model-loadsweep``.

Porting note
------------

The paper's regulator is a 90 nm design for 0.75 V from 0.9 to 1.2 V and 30 uA to 40 mA, with
0 to 100 pF on the rail and about 0.5 pF of compensation (Section 4 and its Table 1). We kept its
topology and its three compensation techniques and changed the following.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - change
     - reason
     - recorded in
   * - 1.2 V output, 1.5 V minimum input
     - The SKY130 thresholds are higher than those of the paper's process, which forces the
       1.2 V output and with it the 1.5 V minimum input. Even at 1.2 V the diode gates of the
       common-gate cells sit only near 0.7 V, and at 1.5 V the reference buffer has the least
       headroom at ss_cold.
     - the specification, Design review findings R2 and R3
   * - load range 50 uA to 10 mA
     - The specification asks for this range. The pass device (pfet_01v8, W = 500 um, L = 0.15 um)
       is sized for 10 mA at ss_cold.
     - the specification, Design failures ("Pass device short of 10 mA at ss_cold")
   * - pfet_01v8_lvt common-gate pairs
     - With pfet_01v8 the diode gates would fall 100 to 240 mV once the adaptive current flows,
       and the sinks under them would leave saturation at ss_cold.
     - Design review findings R3
   * - GmL at W/L 5, adaptive share of 4/10 into each cell
     - Supply rejection at 100 kHz was -24.5 dB at ss_hot, and more loop gain at 10 mA was needed.
       At a share of 3/10 the row over mismatch sat about 2 sigma inside its limit.
     - Design failures ("Supply rejection of -24.5 dB at ss_hot", "Supply rejection limited by
       the adaptive share at ss_cold", "Supply rejection over mismatch at the edge of its limit")
   * - Ma1 as four stacked fingers with a drain cascode to VOUT
     - An uncascoded Ma1 would sit at 1.35 V of VSD against 0.6 V on the pass device, and DIBL
       would raise its share five to fourteen times. A single 1/N finger would have a threshold
       sigma near 30 mV, enough to push the minimum stable load above 50 uA.
     - Design review findings R9, R10
   * - current buffers at about 150 nA (MKN, MKP)
     - At the fold's own 50 nA, CA, CB and CQ added lag and carried little of the loop. At 150 nA
       the loop depends on them (16.9 degrees at ff_hot, 50 uA, 100 pF without them).
     - Design review findings F5, Compensation ("Current buffers")
   * - CGD, 0.7 pF inner Miller from VG to VOUT
     - The damping term of equation 1 vanishes as CL shrinks, and the SKY130 pass device has
       only about 15 fF of gate-drain capacitance, so the loop rang near 10 MHz at 0 pF. CQ
       cannot grow to the value that equation 6 asks for.
     - Design failures ("Loop ringing near 10 MHz at 0 pF"), Compensation
   * - outer Miller capacitor split into CMP and CMN, 0.5 pF each
     - With all of CM on V1 the rail fell into a 250 mV limit cycle at 50 uA and 100 pF. The split
       gives the summing stage the same large-signal current gain both ways.
     - Design failures ("Limit cycle of 250 mV at 50 uA with 100 pF")
   * - VSENSE, a Kelvin sense of the rail
     - The common-gate cells and the adaptive bias draw a current from the sense side that follows
       the pass current, so a break at the error amplifier's VOUT pin gave an unreadable loop
       gain and opened the Miller loops too.
     - Design failures ("Loop gain unreadable with the break at the error amplifier's VOUT pin")
   * - step detectors driving M15 and M16, with M16Q
     - The droop current could not come through VREFB within the 25 ns that the step allows, and
       the first M15 and M16 never fired. M16Q holds M16 off while the rail is high after a release.
     - Design review findings R1 and F3, Design failures ("Load step of 219 to 313 mV", "Load
       release set by M16 firing late")
   * - M16H, about four times M14, on N16
     - The rail at ss_hot with 10 and 30 pF sat in a 170 mV cycle at rest, M16 fighting the
       summing stage's pull-up.
     - Design failures ("Limit cycle at rest at ss_hot with 10 and 30 pF")
   * - each step detector on the sense gate of its own edge, M16K and M15K from the bias lines,
       M16 at 16 fingers, M16P behind the cascode M16PC, M16K at 1.4 uA, M15 at six fingers
     - A copy of the other sense gate held the detector on after the rail had turned, and the rail
       stayed in a 150 to 260 mV cycle after a release to 50 uA from an ideal sink. With M16P's
       drain on N16 the droop detector's hold margin fell with the input, and slow dice at 85 C and
       1.95 V stayed in that cycle. Some dice at 55 and 85 C still do (Limits of use).
     - Design review findings G5 and G7, Design failures ("Limit cycle after a load release at light
       load", "Cycles after a release at the top of the input range")
   * - MPG, a 7 um2 gate capacitor on PG
     - On the extracted core the local loop of CQ through M7, the M5/M6 mirror and M8 rang
       (10.9 degrees on one mismatch sample).
     - Design failures ("Ringing of the Q-reduction loop on the extracted core")
   * - reference buffer compensated through its cascode (Cbuffer 0.3 pF into N2)
     - Each path of supply ripple is budgeted at -33 dB, and the first buffer, with Cbuffer on a
       node that follows VIN, rejected only -23 dB at 100 kHz.
     - Design review findings R5, Design failures ("Reference buffer rejection of -23 dB at
       100 kHz")
   * - pfet_01v8_lvt mirror and output device in the reference buffer
     - With pfet_01v8 loads the buffer's input drains would have no saturation margin at ss_cold
       and 1.5 V.
     - Design review findings R2

The ground current at 50 uA is 4.73 uA at tt against the paper's 1.83 uA at 30 uA. The
compensation takes 2.97 pF of cap_mim_m3_1 with the sense capacitors, against the paper's 0.5 pF.

The paper's stability conditions of Section 2.2 were recomputed with SKY130 transconductances in
Compensation ("The paper's conditions, recomputed"). That arithmetic was made at tt and 50 uA on
the schematic of the earlier values (CM 0.7 pF, CQ 0.25 pF, CGD 0.8 pF, buffers at 150 nA) and was
not redone for the values set on the extracted core (CM 1.0 pF, CQ 0.32 pF, CGD 0.7 pF). It takes
gm1 = 2.0 uS, gm2 = 8.5 uS, gma = 2.55 uS, gmf = 2.58 uS, gmp = 0.74 mS, C2 = 0.5 pF and
CL = 100 pF, with gmp and gm1 from benches/kit_gm.sp and the others from the stability deck's
operating point.

* Q reduction (equation 6) asks for CQ above 1.05 pF. At 0.25 pF the Q of equation 4 is about
  2.1, where the paper asks for less than 0.5. CQ cannot grow, because its own loop through M7,
  the mirror and M8 goes unstable near 0.35 pF over mismatch, so CGD carries the rest of the
  damping.
* Resonance (equation 7) puts w0 at 12.7 Mrad/s against 5 gm1/(2Ca + CM) = 11.1 Mrad/s, so the
  condition holds, by a factor of 1.14.
* The cubic term of equation 1 needs CQ CL/((2Ca + CM) gmp) above Ca/gma + CQ/gmf, and reads
  37.5 ns against 136 ns, so that condition is not met. Meeting it would take about 9.3 uS in
  each buffer at tt, which the ground current cannot pay for.
* Equation 8 assumes a pass device in strong inversion. At 50 uA it sits at I/gmp of 56 to 80 mV
  over the corners, between the weak-inversion n UT of about 40 mV and strong inversion, so gmp
  is 0.62 mS at ff_hot rather than the 1.2 mS of weak inversion. The minimum load was not
  recomputed from equation 8, because the equation leaves out CGD. The load sweep in Limits of
  use stands in for it.
* The bare rail at 0 pF is outside equation 6, which assumes CL much larger than C2, and is judged
  by the stability bench at cload = 0.

Limits of use
-------------

* The loop keeps 45 degrees with 100 pF down to 18.7 uA at tt and ff_cold, and reads 29.9 and
  21.7 degrees at 10 uA (Phase margin against load, ``make loadsweep``, made on 2026-12-24 on the
  schematic of the circuit with M16H and the earlier capacitor values, commit 2e1da21). It has not
  been run on the extracted core.
* Less rail capacitance makes the load step worse. With 0 pF the transistors of the model bench
  in the run above read 230.0 mV at ss_hot and 198.9 mV at tt, both the overshoot on the
  release, against 191.6 and 165.1 mV with 100 pF. Both are on the extracted core.
* At the crossings of the supply and passive ranges that CI does not run, every row holds but the
  load step, 151.1 to 181.2 mV on the extracted core (Crossings, ``make crossings``, 2026-12-25,
  recorded in commit 3575050, on the circuit before the step detectors and the adaptive share
  were changed).
* After a release to a light load drawn by an ideal current sink, a die at 55 or 85 C can stay in
  a cycle of 130 to 240 mV with 20 to 50 pF on the rail: typical dice at 55 and 85 C with the
  nominal 1.8 V input and at 85 C with 1.95 V, and slow dice at 85 C with 1.8 and 1.95 V. The
  mismatch record (note 2) found 5 of 200 runs in a cycle at ss_hot_1v95, and samples 1 to 12 of
  its warm points found sample 10 in a cycle at tt_55 (197.8 mV), tt_hot (200.9 mV) and ss_hot_1v8
  (212.8 mV) with 30 pF and at tt_hot_1v95 with 20 and 30 pF (228.1 and 197.6 mV). Every sample
  rested at tt and 27 C and at ff_hot with 20 to 50 pF, and at ss_hot with 1.5 V in, with 20 to
  100 pF or with the light load through 24 kohm. The cold corners, and 0 and 10 pF, are run on the
  nominal die only (quiet_after_release).
* A second step soon after the first was recorded only on the schematic of the earlier circuit, at
  most 140.0 mV with 100 pF and 1 us between the steps (Load step against rail capacitance and
  dwell).
* A schematic of reedrail_core reads a better load step at ss than the drawn core (147.0 mV at
  ss_hot on an earlier circuit), because the kit's corner offsets follow the width of an instance
  and the schematics write narrow fingers as one instance. Corner figures must be taken from the
  extracted core.

The rows and parts that stand open in sign-off:

.. list-table::
   :header-rows: 1

   * - item
     - state
     - best figure
   * - load_step
     - Missed on the extracted core at ss_hot, ff_hot, ss_cold and tt. The next attempt is a
       circuit change.
     - 191.8 mV at ss_hot (ff_hot 174.4 mV, ss_cold 169.7 mV, tt 165.2 mV; ff_cold 143.4 mV is met)
   * - release at 55 and 85 C
     - Listed in signoff/pending: after a release to a 50 uA sink, some mismatch samples stay in a
       cycle on typical dice at 55 and 85 C with 1.8 and 1.95 V in and on slow dice at 85 C with
       1.8 and 1.95 V in (note 2, Limits of use).
     - 5 of 200 runs at ss_hot_1v95, 129.1 to 238.6 mV; sample 10 at tt_55, tt_hot, tt_hot_1v95
       and ss_hot_1v8, 197.6 to 228.1 mV
   * - loop measure
     - The margin assumes a stable open loop, and a test loop whose open and closed loops are both
       unstable reads 117.8 degrees.
     - a listed miss of the measure, not of the circuit
