# reedrail

reedrail is an output-capacitorless low-dropout regulator, a hard block for the always-on domain of a
SKY130 power-management chip. It holds VOUT at 1.2 V from a VIN of 1.5 to 1.95 V, for loads of 50 uA
to 10 mA with up to 100 pF on the rail, and draws about 5 uA of ground current at light load. It ports
the three-stage flipped-voltage-follower regulator of Boanloo and Yavari ("A Low-Power High-Gain
Low-Dropout Regulator for Implantable Biomedical Applications", Sections 2 and 3), with the paper's
Miller, cascode current-buffer and Q-reduction compensation in the first schematic. The reference
(1.2 V) comes from outside.

The datasheet, doc/datasheet.rst, gives the ports, operating conditions, electrical characteristics,
porting note and limits of use of the block.

There is no divider. VOUT drives the sources of the common-gate input pairs directly, and the buffered
reference VREFB drives their partners, so VOUT settles at VREFB plus the loop's offset.

## Block diagram

```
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
 reedrail_core = reedrail_erramp + reedrail_abias, the unit to be drawn in Magic
```

## Blocks

Leaf cells are xschem schematics under xschem/. They are typed out by xschem/draw.tcl from the device
tables in xschem/tables/, which are the hand-written source and carry the reason for each size beside
each device. The levels above are hand-written SPICE in spice/.

| cell | ports, in order | content |
|---|---|---|
| reedrail_refbuf | VIN VSS VREF VREFB NBIAS PBIAS FB | two-stage Miller buffer in unity gain, nfet_01v8 inputs with nfet_01v8_lvt cascodes, pfet_01v8_lvt mirror and output device, Cbuffer (0.3 pF) into the cascode node; its feedback input FB is joined to VREFB at the level above |
| reedrail_bias | VIN VSS NBIAS PBIAS NCAS PCAS | beta multiplier on res_high_po, 100 nA in the reference device MREF, cascode biases, start-up branch through MST |
| reedrail_erramp | VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH VSENSE | common-gate cells on pfet_01v8_lvt, folded cascode M1 to M10, class-AB summing stage M11 to M14, release pull-up M15 and droop pull-down M16 with their step detectors, CMP CMN CGD CA CB CQ on cap_mim_m3_1 |
| reedrail_abias | VIN VSS VOUT VG ABL ABH | Ma1 as four series pass-device fingers, drain cascode held at VOUT, copy mirror into the common-gate cells |
| reedrail_pass | VIN VG VOUT | pfet_01v8, W = 500 um, L = 0.15 um, 100 fingers |
| reedrail_core | VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS VSENSE | reedrail_erramp and reedrail_abias |
| reedrail | VIN VSS VREF VOUT | the whole regulator |

VSENSE is a port that the plan did not have. It is the line on which the common-gate cells and the
adaptive bias read the rail, a Kelvin sense joined to VOUT at the pass device, while the compensation
capacitors stay on VOUT. The stability testbench breaks the loop between the two, which opens only the
global loop (doc/failures.rst gives the reason). The inner Miller capacitor CGD is also new against
the paper (doc/compensation.rst).

The compensation capacitors (CMP and CMN 0.5 pF each, CGD 0.7 pF, CQ 0.32 pF, CA and CB 0.1 pF each)
come to 2.51 pF of cap_mim_m3_1 with the buffer's Cbuffer. The two sense capacitors of the step
detectors (CGP 0.38 pF and CGN 0.10 pF) add coupling outside the loop, so the regulator holds 2.97
pF of MIM in all by area, within the 3 pF budget, and 2.69 pF of it is in the core. These values
were set on the extracted core. The current buffers that carry CA, CB and CQ run at about 150 nA,
and on the schematic of the earlier values the margin at ff_hot, 50 uA and 100 pF fell to 16.9
degrees without those three capacitors, so the loop depends on the paper's compensation. CGD stays
as an inner Miller capacitor, because the Q-reduction condition of the paper asks for about 1 pF of
CQ at these transconductances.

## Layout

![reedrail_core](doc/layout.png)

reedrail_core is drawn by the Magic Tcl scripts in layout/ from the device tables, as three cells
stacked under one top script (doc/layout.rst). It measures 147.7 um by 129.8 um, within the 150 um
square of the plan, and signoff/reedrail_core.toml holds it to zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match and its own phase-margin row. Every configuration simulates
the extracted core, with the other blocks as schematics. In the gm row the GmL pair (MLA, MLB) shares
one centroid, while the GmH pair (MHA, MHB) is two single devices mirrored about the row's centre,
28.6 um apart, so a gradient across the row offsets GmH (Layout of the core, "Matching"). The picture
is written by `make layout-picture` (tools/layout_picture.py) from the GDS that `make layout` builds.

## Results

Every figure below comes from one run of `make check`, the test command that .ci/run calls, on
commit 489c0ae on 2026-12-26. The core is simulated as extracted from its layout, and the reference
buffer, the bias generator and the pass device as schematics, in every transistor row; the model's
rows come from the Verilog-A model fitted in the same run. The table is copied from the
build/signoff/reedrail/spec/table.md that the run leaves, with signoff's status words "on the
schematic" taken out, because its summary names only those three blocks as schematics. Each row is
judged at the five corners below unless it names fewer, and "worst" is the worst figure over them.
The datasheet, doc/datasheet.rst, carries the same figures with the typical ones beside them.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| loop phase margin at 50 uA and 10 mA, 0 and 100 pF, on the extracted core | at least 45 | 56.1 deg | ss_cold cload=100p iload=10m | met |
| peak output deviation for a 50 uA to 10 mA step and back with 200 ns edges, on the extracted core | at most 150 | 191.82 mV | ss_hot cload=100p | missed |
| ground current at 50 uA load and 1.8 V input | at most 6 | 4.7328 uA | tt vdd=1.8 | met |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.1994 V | ss_cold vdd=1.5 | met |
| every mismatch sample within 50 mV of 1.2 V at 10 mA | at least 1.15, at most 1.25 | 1.2152 V | ss_cold vdd=1.5 sample 16 | met |
| supply rejection at 100 kHz and 10 mA | at most -25 | -27.519 dB | ss_hot cload=100p iload=10m | met |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 267.14 uV/mA | ff_hot | met |
| ground current at 10 mA load and 1.8 V input | at most 40 | 22.122 uA | tt vdd=1.8 | met (stretch) |
| supply rejection at 1 kHz | at most -45 | -53.653 dB | tt cload=0 iload=50u | met (stretch) |
| largest output error from 1.2 V at 50 uA and at 10 mA, whole circuit on transistors | at most 18 | 0.865 mV | tt vdd=1.8 | met |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 3.127 mV | ff_hot vdd=1.5 | met |
| time from the end of a 10 us input ramp until the output stays within 1.17 to 1.23 V | at most 20 | 4.4444 us | ss_cold cload=100p iload=50u | met |
| time from the end of the input ramp until the bias current stays within 10 percent of its final value | at most 20 | 7.7676 us | ss_cold cload=100p iload=10m | met |
| phase margin of the reference buffer loop, loaded by the error amplifier's common-gate cells | at least 45 | 72.715 deg | ff_hot iload=10m | met |
| Verilog-A model against the transistors on load-step undershoot, at both ends of the load capacitance range | at most 20 | 11.87 % | ff_cold cload=100p | met |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 257.57 mV | ss_cold vdd=1.95 | met |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 0.0019648 mV | ff_cold vdd=1.5 | met |
| peak-to-peak output from 15 to 20 us after the load falls back to 50 uA, the large-signal view of stability | at most 2 | 0.0015355 mV | tt cload=100p | met |
| peak-to-peak output from 15 to 20 us after the load falls back to 50 uA drawn by an ideal current sink, across the rail capacitance | at most 2 | 0.0016061 mV | tt cload=0 isink=50u | met |
| peak-to-peak output at 50 uA in the 10 us before the first load step, after the power-up, across the rail capacitance | at most 2 | 0.0010357 mV | ss_cold cload=100p | met |
| first-stage output of the reference buffer above its tail node at 10 mA | at least 100 | 230.39 mV | ss_cold iload=10m | met |
| supply ripple on the buffered reference at 100 kHz, the buffer's share of the rejection budget | at most -33 | -52.445 dB | ss_cold cload=100p iload=10m | met |
| start-up branch current at the end of the power-up | at most 1 | 0.0035505 nA | ff_hot cload=100p iload=50u | met |
| final bias current over its 100 nA design value; a start-up branch left on doubles it | at least 0.7, at most 1.5 | 0.78411 | ss_cold cload=100p iload=10m | met |
| loop phase margin at 50 uA and 100 pF over mismatch samples | at least 45 | 51.278 deg | ss_cold cload=100p iload=50u sample 4 | met |
| ground current at 50 uA load and 1.8 V input over mismatch samples | at most 6 | 5.4824 uA | tt vdd=1.8 sample 26 | met |
| supply rejection at 100 kHz, 10 mA and 100 pF over mismatch samples | at most -25 | -25.787 dB | ss_hot cload=100p iload=10m sample 1 | met |
| peak of the closed-loop output impedance over the bare 100 pF, which sees the inner Miller loops that the loop break cannot | at most 6 | 5.77 dB | ff_hot cload=100p iload=50u | met |
| gate-to-rail capacitance of the core as the model fits it, mostly CGD, which sets how far the gate follows a falling rail | at least 0.55 | 0.6713 pF | ff_cold cload=100p | met |

The same run signs off reedrail_core alone (signoff/reedrail_core.toml, SIGNOFF PASS): zero DRC
errors in both decks, an LVS match, 19182 um2 of area, 1265 fF of wiring capacitance, and a phase
margin of 67.1 degrees at 50 uA and 100 pF at its worst corner (ss_hot). All four planted circuit
faults of signoff/reedrail.toml are caught, among them cgd_at_cq_size, which the model's row on its
fitted gate-to-rail capacitance catches, and the layout fault of the core is caught by LVS.

The model bench of the same run, the model against the transistors on the load step:

| corner | cload | transistors, undershoot | model, undershoot | error | transistors, overshoot | model, overshoot |
|---|---|---|---|---|---|---|
| tt | 0 pF | 172.2 mV | 163 mV | 5.354 % | 198.9 mV | 227.6 mV |
| tt | 100 pF | 165.1 mV | 149.6 mV | 9.411 % | 111.4 mV | 129.4 mV |
| ss_cold | 0 pF | 155.9 mV | 148.5 mV | 4.709 % | 173.4 mV | 221.2 mV |
| ss_cold | 100 pF | 170.6 mV | 150.5 mV | 11.74 % | 99.64 mV | 118.5 mV |
| ss_hot | 0 pF | 207.3 mV | 193.3 mV | 6.759 % | 230 mV | 257.9 mV |
| ss_hot | 100 pF | 191.6 mV | 176.4 mV | 7.912 % | 130.4 mV | 175.2 mV |
| ff_cold | 0 pF | 143.3 mV | 132.5 mV | 7.568 % | 167 mV | 184.7 mV |
| ff_cold | 100 pF | 143.4 mV | 126.4 mV | 11.87 % | 97.27 mV | 105.8 mV |
| ff_hot | 0 pF | 196 mV | 185.5 mV | 5.361 % | 226.4 mV | 255.9 mV |
| ff_hot | 100 pF | 174.4 mV | 156.8 mV | 10.08 % | 124.5 mV | 143.5 mV |

Every row but one is met. The load step misses at four corners on the extracted core, 191.8 mV at
ss_hot, 174.4 mV at ff_hot, 169.7 mV at ss_cold and 165.2 mV at tt, and meets at ff_cold with 143.4
mV. An earlier circuit read 147.0 mV at ss_hot on the schematic, and its extracted core with no
wiring capacitance at all still read 162.8 mV, because the narrow fingers of M16 are weaker at ss
than the schematic's single instance (Design failures, "Load step on the extracted core"). The droop
detector's threshold, which holds the rail out of a cycle after a release, costs part of it
(Design failures, "Limit cycle after a load release at light load" and "Cycles after a release
at the top of the input range"), and the row stands in signoff/pending. The model's undershoot lies
within 4.7 to 11.9 percent of the transistors' at all ten points, below it at each (Behavioural
model, "Limits of the model"). The rail rests after a release to 50 uA from an ideal sink at every
corner and rail capacitance on the nominal die (at most 0.0016 mV peak to peak against 2 mV), and
on every mismatch sample of make release-mismatch at tt and 27 C, ff_hot and ss_hot, but not on
every die at 55 and 85 C: at ss_hot with a 1.95 V input sample 10 stays in a cycle with 20, 30 and
50 pF and samples 56 and 62 with 30 pF (129 to 239 mV), and sample 10 also cycles on typical dice at
55 and 85 C with the nominal 1.8 V input and at 85 C with 1.95 V, and on slow dice at 85 C with
1.8 V (198 to 228 mV, samples 1 to 12 of those points) (records below, and signoff/pending). Ground current over
mismatch reads 5.48 uA against 6 uA, supply rejection over mismatch -25.8 dB against -25 dB and
phase margin over mismatch 51.3 degrees against 45 on the 30 samples of this run; the 300-sample
record (make mismatch300) of the circuit before the detector and adaptive-share changes counted 7
and 6 samples of 300 outside the first two limits, and has not been run again.

## Corners

| name | process | VIN | temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.5 V | -20 C | high |
| ss_hot | ss | 1.5 V | 85 C | high |
| ff_cold | ff | 1.95 V | -20 C | low |
| ff_hot | ff | 1.95 V | 85 C | low |

The function and headroom rows also run at both ends of the input range at every corner.

## Tools

The project needs ngspice 45, xschem, Magic, OpenVAF, Tcl with tcllib, gnuplot (Debian's gnuplot-nox,
for the plots and their test), the sky130A kit under PDK_ROOT, and `signoff`,
the sign-off command installed on the project's machines. signoff runs the benches at every corner and
holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Use

```
make layout   # the core's layout, build/layout/reedrail_core.mag and .gds
make sim      # the whole regulator at the typical corner, regulation bench
make plots    # the datasheet's curves in doc/plots/, from simulation output
make check    # the test command: unit tests, then signoff run on every configuration in signoff/
```

.ci/run installs the Debian packages that the build uses and calls `make check`. The records below
are too long for CI and are make targets. make release-mismatch was made on 2026-12-26 on the
extracted core of commit 489c0ae, the circuit of this release. The others were made on earlier
circuits and have not been run again on this one. The model's two records were made on 2026-12-26
from the fits of make model-fits at commit 7f4297c, the model of this release fitted to the circuit
before M16PC was added, M16K went from 1.6 to 1.4 uA and M15 from eight to six fingers. make
crossings and make mismatch300 were made on 2026-12-25 on the extracted core at commit 1871fff,
before the step detectors were changed (M16K and M15K on fixed bias currents, CGP and CGN resized,
M16 at 16 fingers, and the changes above), before CQ went from 0.3 to 0.32 pF and before the
adaptive share into the common-gate cells went from 3/10 to 4/10. make loadsweep, make
loadstep-sweep and make compensation-share were made on 2026-12-24 on the schematic of the circuit
with M16H and the earlier capacitor values (commit 2e1da21), before the core was drawn:

| target | record | result |
|---|---|---|
| make crossings | doc/crossings.md | every bench at the supply and passive crossings of records/crossings.toml, extracted core; every row holds but the load step, 151.1 to 181.2 mV (worst at ff_hot with 1.5 V) |
| make release-mismatch | doc/release_mismatch.md | 40 samples after a release to 50 uA at tt, ss_hot, ss_hot_1v95 (ss_hot with a 1.95 V input) and ff_hot with 20, 30 and 50 pF and the 50 uA from an ideal sink, 120 at ss_hot_1v95 with 30 pF, and 40 at ss_hot with 100 pF and through 24 kohm, extracted core of commit 489c0ae: every sample at rest (at most 0.0029 mV peak to peak against 2 mV) but 5 of the 200 runs at ss_hot_1v95, which stay in cycles of 129 to 239 mV (sample 10 with 20, 30 and 50 pF, samples 56 and 62 with 30 pF). The record's points at ss_hot_1v8, tt_55, tt_hot and tt_hot_1v95 were run over samples 1 to 12 only (signoff sim --samples 12 on their rows, same circuit): sample 10 cycles at tt_55, tt_hot and ss_hot_1v8 with 30 pF and at tt_hot_1v95 with 20 and 30 pF (197.6 to 228.1 mV), the other 115 runs rest |
| make mismatch300 | doc/mismatch300.md, records/mismatch300_values.csv | 300 samples each, extracted core: VOUT at 10 mA at ss_cold from 1.1834 to 1.2142 V, none outside 1.15 to 1.25 V; ground current at tt 7 of 300 over 6 uA (worst 6.816 uA); rejection at 100 kHz at ss_hot 6 of 300 outside -25 dB (worst -24.682 dB) |
| make model-loadsweep | doc/model_loadsweep.md | the model's load step at eleven rail capacitances from 0 to 100 pF with every corner's fit at 100 pF, against the transistors at 0, 10, 30 and 100 pF: undershoot within 20 percent at all 20 points (at worst 11.6 percent, ff_cold with 100 pF), and the model's overshoot larger at all 20 |
| make model-psr | doc/model_psr.md | the model's supply rejection from 10 Hz to 100 MHz at 50 uA and 10 mA, 0 and 100 pF, against the transistors at tt and ss_hot: the model reads 18 to 29 dB better at 1 kHz and 100 kHz, so its spectrum is no design figure |
| make loadsweep | doc/loadsweep.rst | phase margin from 10 uA to 10 mA with 100 pF at tt and ff_cold; 45 degrees from 18.7 uA up, and not at 10 uA |
| make loadstep-sweep | doc/loadstep_sweep.md | 223.7 mV at ss_hot with 0 pF and 147.0 mV with 100 pF; the rail is quiet at rest at every point |
| make compensation-share | doc/compensation_share.rst | without CQ, CA and CB the margin at ff_hot, 50 uA and 100 pF is 16.9 degrees; without CQ the closed loop peaks by 15.0 dB |

The status column of these tables is signoff sim's own wording, which says "on the schematic" for
every row; the runs' summaries name the core as extracted and only the other blocks as schematics.

## Repository

| folder | content |
|---|---|
| xschem/ | leaf schematics, typed out by draw.tcl from the device tables in xschem/tables/ |
| spice/ | reedrail_core.spice and reedrail.spice, hand-written |
| benches/ | the ngspice testbenches: regulation, stability, loadstep, release, psr, startup, refbuf, loadstep_repeat for the load-step sweep, kit_gm and pass_cgg for the compensation arithmetic, and dropout_sweep and load_sweep for the plots |
| layout/ | the Magic Tcl scripts of reedrail_core: lib.tcl, gm.tcl, control.tcl, bias.tcl and the top script |
| signoff/ | reedrail.toml, reedrail_core.toml, the locked limits, pending |
| tests/ | unit tests of our own measurement code (tests/all.tcl), cases/ with their inputs, faults/ with the planted faults |
| tools/ | the generators of the records (loadsweep.tcl, loadstep_sweep.tcl, compensation_share.tcl, mismatch_count.tcl, model_records.tcl), plots.tcl for make plots, and layout_picture.py |
| model/ | reedrail.va, the Verilog-A model, and fit.tcl, the model bench that fits it at each corner (doc/model.rst) |
| records/ | crossings.toml, loadstep_sweep.toml, compensation_share.toml, release_mismatch.toml and plots.toml, the configurations of records and plots, and mismatch300_values.csv |
| doc/ | datasheet.rst, model.rst, compensation.rst, layout.rst, design_review.rst, failures.rst, the records, plots/ and layout.png |

The loop gain in stability.sp and refbuf.sp is measured by Tian's double injection. The margin is the
worst angle between the locus and -1 over every unity crossing, with the phase referred to a point
below the first crossing, and it is printed negative when the locus encircles -1.
tests/cases/tian_twopole.sp checks that routine against loops with known answers; it assumes a stable
open loop, and its case 6 is a listed miss for that reason.
