core_dc: geometric-mean departure of the core alone, Ix and Iy at 1 and 10 uA against 5 uA
.include cells/bias.spice

vdd vdd 0 {vdd}

* BIAS FROM THE BIAS BLOCK
ibias 0 vbn dc 5u
xbias vdd 0 vbn vb vbs vcl vcp vbp vmid bias

* INPUTS
* AZ takes a fixed 5 uA in place of the trim DAC, which only sets the squarer/divider's point
ix vdd xin dc 5u
iy vdd yin dc 5u
iw vdd win dc 5u
iaz vdd az dc 5u

* OUTPUTS HELD AT THEIR VOLTAGES IN THE WHOLE CIRCUIT
* IZ and OUTH sit one PMOS diode below VDD, FX and FY one folded-mirror diode,
* RD near the comparator's mid-rail
viz iz 0 {vdd-1.05}
vouth outh 0 {vdd-1.05}
vrd rd 0 {vdd/2}
vfx fx 0 {vdd-1.15}
vfy fy 0 {vdd-1.15}

* CORE, EVERY OPENED GATE ON ITS DRIVING NET
xcore vdd 0 vb vbs vcl vbn xin yin win iz az outh rd fx fy gdx gdx gdy gdy sdx sdx sd3 sd3 gd3 gd3 gg gg core

.control
set num_threads=1
save i(viz)

* REFERENCE AT (5, 5)
dc ix 5u 5u 1u
let reference = -i(viz)
if length(reference) ne 1
  echo "core_dc: the reference point did not converge"
  quit 1
end
let ratio_ref = reference/5u
let iz_ref_ua = 1e6*reference
* kept as variables, since the next sweep starts a new plot
set ratio_ref = $&ratio_ref
set iz_ref_ua = $&iz_ref_ua

* CORNERS OF THE INPUT RANGE
* inner sweep Ix: (1, 1), (10, 1), (1, 10), (10, 10) uA
dc ix 1u 10u 9u iy 1u 10u 9u
let iz = -i(viz)
if length(iz) ne 4
  echo "core_dc: the input sweep stopped early"
  quit 1
end
let xs = vector(4)
let ys = vector(4)
let xs[0] = 1u
let xs[1] = 10u
let xs[2] = 1u
let xs[3] = 10u
let ys[0] = 1u
let ys[1] = 1u
let ys[2] = 10u
let ys[3] = 10u
let departure = 100*abs(iz/sqrt(xs*ys)/$ratio_ref - 1)
let worst = vecmax(departure)
echo "iz_ref_ua = $iz_ref_ua"
echo "gm_departure_pct = $&worst"
.endc
.end
