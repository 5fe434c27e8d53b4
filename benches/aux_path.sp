ISARO aux path: high-pass and aux Gm of each phase, core alone at the default code
.include ../spice/bias.spice
.include ../spice/core.spice

vdd vdd 0 {vdd}

xcore rf_mix 0 0 0 0 x0 x1 x2 x3 y0 y1 y2 y3 0 ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 core

* reference; the outputs that feed other blocks sink from the supply
xbias vdd 0 vdd vdd vdd ib_aux vsw bias

* switches off, rf_mix parked
rmix rf_mix 0 1meg

* default code: aux on, gm code 2, cap code 2
valen aux_en 0 {vdd}
vg0 gm_code0 0 0
vg1 gm_code1 0 {vdd}
vc0 cap_code0 0 0
vc1 cap_code1 0 {vdd}

* TIA outputs at mid supply through about a TIA's closed-loop output impedance
vy0 sy0 0 dc {vdd/2} ac 0
vy1 sy1 0 dc {vdd/2} ac 0
vy2 sy2 0 dc {vdd/2} ac 0
vy3 sy3 0 dc {vdd/2} ac 0
ry0 sy0 y0 300
ry1 sy1 y1 300
ry2 sy2 y2 300
ry3 sy3 y3 300

* TIA inputs: the level of an input device at its density (21 uA/um, L 0.25), through
* the TIA's input impedance in parallel with the mixer's (about 150 ohm)
rlev vdd lev 11.5k
xlev lev lev 0 0 sg13_lv_nmos w=2.75u l=0.25u ng=1 ad=0.935p as=0.935p pd=6.18u ps=6.18u
clev lev 0 10u
rx0 x0 lev 150
rx1 x1 lev 150
rx2 x2 lev 150
rx3 x3 lev 150

.options method=gear reltol=1e-4

.control
set num_threads=1

* Each phase alone: aux k reads y(k+2) and drives x(k). The transadmittance with the
* inverter's sign removed is v(x)/v(y) turned by 180 degrees, so its +90 degree point is
* where the continuous phase of v(x)/v(y), near 0 at low frequency, falls through -90.
set sources = ( vy2 vy3 vy0 vy1 )
set outputs = ( x0 x1 x2 x3 )
set inputs = ( y2 y3 y0 y1 )
set phases = ( 0 1 2 3 )
set k = 1
set worst = 0
set worst_margin = 1000
while $k le 4
  alter @$sources[$k][acmag] = 1
  ac dec 100 1meg 1g
  let phase = 180 / pi * cph(v($outputs[$k]) / v($inputs[$k]))
  meas ac f90 when phase=-90 fall=1
  let corner = f90 / 1e6
  echo "corner_phase$phases[$k] = $&corner"
  let margin = corner - 20
  if 80 - corner lt margin
    let margin = 80 - corner
  end
  if margin lt $worst_margin
    set worst_margin = "$&margin"
    set worst = "$&corner"
  end
  alter @$sources[$k][acmag] = 0
  let next = $k + 1
  set k = "$&next"
end

* the phase nearest a bound of the 20 to 80 MHz band
echo "corner_mhz = $worst"
.endc
.end
