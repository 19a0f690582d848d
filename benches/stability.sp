reedrail loop stability: Tian double injection at VOUT
.include spice/reedrail.spice

.param vdd=1.8 iload=50u cload=100p
.csparam cload={cload}

* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd}
rsupply supply vin 1
vrefsrc refsrc 0 dc 1.2
rref refsrc vref 10k

* LOAD AND BREAK
* The break sits between the rail (pass drain, cload, load) and the error amplifier's sense input.
iload vout 0 dc {iload}
cload vout 0 {cload}
vloop vout vsense dc 0 ac 1
iloop 0 vout dc 0 ac 0

xdut vin 0 vref vout vsense vrefb vrefb reedrail_open

.control
set num_threads=1
save v(vout) v(vsense) i(vloop)

* OPERATING POINT
* This is a DC solution and not a power-up, so a wrong state of the bias loop shows up here as VOUT.
op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"
let outside = (vout_op_v lt 1.17) + (vout_op_v gt 1.23)
if outside gt 0
  echo "Error: the operating VOUT lies outside 1.17 to 1.23 V, so no figure is printed"
  quit 1
end

* LOOP GAIN BY DOUBLE INJECTION
* Tian's formula takes v at the plus terminal of the break source, where the current is injected,
* and i through that source, from a run with the voltage injected (ac1) and one with the current (ac2).
* destroy all restarts the plot count, so the voltage run is always ac1.
destroy all
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 200 0.1 10g
let inject_v = v(vout)
let inject_i = i(vloop)
let across = real(v(vout) - v(vsense))
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 200 0.1 10g
let loop = -1/(1 - 1/(2*(ac1.inject_i*v(vout) - ac1.inject_v*i(vloop)) + ac1.inject_v + i(vloop)))
let loop_db = db(loop)

* BRANCH OF THE PHASE
* The phase is referred to a point a decade and a half below the first unity crossing, where the
* loop is an integrator and must read between 0 and -180 degrees. Lower down, the adaptive bias makes
* the sense input draw less current as it rises, and Tian's loop turns negative there although the
* loop itself is negative feedback.
let missing = -1e30
let refused = 0
let crossing_first = missing
meas ac crossing_first when loop_db=0 cross=1
if abs(ac1.across[0] - 1) gt 1e-3
  echo "Error: the current is not injected at the plus terminal of the break source"
  let refused = 1
end
if crossing_first eq missing
  echo "Error: the loop gain never crosses unity"
  let refused = 1
end
let unwrapped = 180/pi*cph(loop)
let loop_deg = unwrapped
let reference = missing
let reference_db = missing
if refused eq 0
  let reference_hz = crossing_first/30
  meas ac reference find unwrapped at=$&reference_hz
  meas ac reference_db find loop_db at=$&reference_hz
  let loop_deg = unwrapped - 360*floor((reference + 180)/360)
  let reference = reference - 360*floor((reference + 180)/360)
  if (reference ge 0) + (reference le -180) + (reference_db le 0) gt 0
    echo "Error: the loop is no negative feedback below its unity crossing ($&reference degrees)"
    let refused = 1
  end
end

* MARGIN AT EVERY UNITY CROSSING
* The margin at a crossing is the angle between the locus and -1 there, so a lead near 180 degrees
* counts as much as the same lag.
let crossings = 0
let worst = 1e30
if refused eq 0
  foreach count 1 2 3 4 5 6 7 8
    let crossing = missing
    meas ac crossing when loop_db=0 cross=$count
    if crossing ne missing
      let phase = missing
      meas ac phase find loop_deg at=$&crossing
      if phase eq missing
        let refused = 1
      end
      let crossings = crossings + 1
      let margin = 180 - abs(phase - 360*floor((phase + 180)/360))
      if margin lt worst
        let worst = margin
      end
    end
  end
end
let refused = (refused + (crossings eq 0)) gt 0

* ENCIRCLEMENT OF -1
* Above the reference point, a locus that passes the negative real axis outside -1 more often one way
* than the other encircles it, and the loop is unstable whatever its margins read.
let turns = floor((loop_deg + 180)/360)
let counted = (frequency ge crossing_first/30)*(loop_db gt 0)
let encircled = 0
let point = 1
while point lt length(turns)
  if counted[point]*counted[point - 1] gt 0
    let encircled = encircled + turns[point] - turns[point - 1]
  end
  let point = point + 1
end
let pm = worst
if encircled ne 0
  echo "the locus encircles -1 ($&encircled), so the margin is printed negative"
  let pm = -abs(worst)
end
let gbw = crossing_first/1e6

* CLOSED-LOOP OUTPUT IMPEDANCE
* The current run injects 1 A at VOUT with the break source at 0 V, so v(vout) is the output impedance
* of the closed regulator, inner loops and all. It is read against the bare cload, which it meets
* at high frequency. A well-damped regulator stays near or below 0 dB, and a resonance shows as peaking.
let zout_peaking_db = missing
let zout_peak_mhz = missing
let zout_peak_ohm = missing
if const.cload gt 0
  let peaking = db(v(vout)*2*pi*frequency*const.cload)
  let zout = abs(v(vout))
  meas ac zout_peaking_db max peaking from=1 to=1g
  let level = zout_peaking_db - 1e-3
  meas ac zout_peak when peaking=$&level cross=1
  meas ac zout_peak_ohm find zout at=$&zout_peak
  let zout_peak_mhz = zout_peak/1e6
  if (zout_peaking_db eq missing) + (zout_peak_ohm eq missing) gt 0
    echo "Error: the output-impedance measure found nothing, so no figure is printed"
    let refused = 1
  end
end

* FIGURES
if refused gt 0
  echo "Error: no phase margin was measured, so no figure is printed"
  quit 1
end
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
if const.cload gt 0
  echo "zout_peaking_db = $&zout_peaking_db"
  echo "zout_peak_mhz = $&zout_peak_mhz"
  echo "zout_peak_ohm = $&zout_peak_ohm"
end

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_deg
quit 0
.endc

.end
