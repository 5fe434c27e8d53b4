ISARO stability: Tian's method on the TIA pair with the aux path, and on the LNTA

.include ../spice/bias.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include ../spice/lnta.spice


vdd vdd 0 {vdd}
vss vss 0 0

* baseband, shared by both passes
xcore rf_mix vss vss vss vss x0 x1 x2 x3 y0 y1 y2 y3 vss ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 core
rmix rf_mix 0 1meg
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
valen aux_en 0 {vdd}
vg0 gm_code0 0 0
vg1 gm_code1 0 {vdd}
vc0 cap_code0 0 0
vc1 cap_code1 0 {vdd}

* mixer baseband source impedance, 4 (Ron + R_out,LNTA)
rs0 x0 m0 300
rs1 x1 m1 300
rs2 x2 m2 300
rs3 x3 m3 300
cs0 m0 0 10u
cs1 m1 0 10u
cs2 m2 0 10u
cs3 m3 0 10u

cl0 y0 0 1p
cl1 y1 0 1p
cl2 y2 0 1p
cl3 y3 0 1p

* LNTA from a 50 ohm source, loaded as by the mixer
rsrc src 0 50
cblk src rf_in 470p
rml rf_mix_l vml 70
vml vml 0 0.5

* first pass: probes between the core's x nets and the TIA inputs, so only the aux loop
* passes through them
xtiai t0 t2 y0 y2 ib_tiai vdd 0 tia
xtiaq t1 t3 y1 y3 ib_tiaq vdd 0 tia
vp0 t0 x0 dc 0 ac 0
vp1 t1 x1 dc 0 ac 0
vp2 t2 x2 dc 0 ac 0
vp3 t3 x3 dc 0 ac 0
ip0 0 x0 dc 0 ac 0
ip1 0 x1 dc 0 ac 0
ip2 0 x2 dc 0 ac 0
ip3 0 x3 dc 0 ac 0
xlnta rf_in rf_mix_l ib_lnta vdd 0 lnta
* end of first pass

* second pass: probes at each amplifier's input, between its feedback net and its gates
* The control section uncomments these lines in its copy of the deck.
*2 xtiai x0 x2 y0 y2 ib_tiai vdd 0 f0 t0 f2 t2 tia_t
*2 xtiaq x1 x3 y1 y3 ib_tiaq vdd 0 f1 t1 f3 t3 tia_t
*2 vp0 t0 f0 dc 0 ac 0
*2 vp1 t1 f1 dc 0 ac 0
*2 vp2 t2 f2 dc 0 ac 0
*2 vp3 t3 f3 dc 0 ac 0
*2 ip0 0 f0 dc 0 ac 0
*2 ip1 0 f1 dc 0 ac 0
*2 ip2 0 f2 dc 0 ac 0
*2 ip3 0 f3 dc 0 ac 0

*2 xlnta rf_in rf_mix_l ib_lnta vdd 0 fl tl lnta_t
*2 vpl tl fl dc 0 ac 0
*2 ipl 0 fl dc 0 ac 0

.control
set num_threads=1
let vsup = @vdd[dc]
set vsup = "$&vsup"

* A loop whose T passes outside -1 on the negative real axis is unstable although
* its unity crossings may show margin, so its margin is printed as minus |T| in dB there.

* Middlebrook's double injection: Tv = -v(driver)/v(load) with the voltage probe,
* Ti = (1 - ix)/ix with the current probe, T = (Tv Ti - 1)/(Tv + Ti + 2).
* A margin is read at every crossing of |T| = 1 and the smallest is kept.

* Common-mode loops are probed with x unloaded. In common mode the switch quad
* gives x a high impedance while the LO runs and none while it is stopped, so
* the 300 ohm differential source impedance does not apply.

* aux loop alone, common mode, aux on
alter rs0 = 1e9
alter rs1 = 1e9
alter rs2 = 1e9
alter rs3 = 1e9
alter @vp0[acmag] = 1
alter @vp1[acmag] = 1
alter @vp2[acmag] = 1
alter @vp3[acmag] = 1
ac dec 40 1e5 2e10
let tv = -(v(x0) + v(x2)) / (v(t0) + v(t2))
set pv = $curplot
alter @vp0[acmag] = 0
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @vp3[acmag] = 0
alter @ip0[acmag] = 1
alter @ip1[acmag] = 1
alter @ip2[acmag] = 1
alter @ip3[acmag] = 1
ac dec 40 1e5 2e10
let ix = -(i(vp0) + i(vp2)) / 2
let ti = (1 - ix) / ix
let tv = {$pv}.tv

* the round-trip gain is -T; keep its largest value at a 0 degree crossing
let g = -(tv * ti - 1) / (tv + ti + 2)
let gm = db(g)
let gp = 180 / pi * ph(g)
let n = length(gm)
let p1 = gp[0,n-2]
let p2 = gp[1,n-1]
let x = (p1 * p2 le 0) * (abs(p1) lt 90) * (abs(p2) lt 90)
let cmc = x * gm[1,n-1] - (1 - x) * 400
let cmg = vecmax(cmc)
if cmg < -399
  let cmg = vecmax(gm)
end
echo "cm_loop_gain_db = $&cmg"

* second pass on probe-ready copies of the amplifiers
shell python3 $ROOT/benches/tian_probe.py run.sp $ROOT/benches/stab.sp cells.spice inner.sp tia:yp:yn lnta:out
source inner.sp

* Cases: aux enable, x source impedance, phase of the second probe of each pair.
* With the LO stopped the quad leaves x unloaded in differential mode too (last case).
* The LNTA's probe is driven alongside in every case and read in the first.
set cases = ( off_dm off_cm on_dm on_cm on_dm_open )
set enables = ( 0 0 $vsup $vsup $vsup )
set sources = ( 300 1e9 300 1e9 1e9 )
set phases = ( 180 0 180 0 180 )
set signs = ( -1 1 -1 1 -1 )
* Plots change with every ac, so the counters are variables, not vectors.
set k = 1
while $k le 5
  alter valen dc = $enables[$k]
  alter rs0 = $sources[$k]
  alter rs1 = $sources[$k]
  alter rs2 = $sources[$k]
  alter rs3 = $sources[$k]

  * voltage injection
  alter @vp0[acmag] = 1
  alter @vp1[acmag] = 1
  alter @vp2[acmag] = 1
  alter @vp3[acmag] = 1
  alter @ip0[acmag] = 0
  alter @ip1[acmag] = 0
  alter @ip2[acmag] = 0
  alter @ip3[acmag] = 0
  alter @vp2[acphase] = $phases[$k]
  alter @vp3[acphase] = $phases[$k]
  alter @ip2[acphase] = $phases[$k]
  alter @ip3[acphase] = $phases[$k]
  alter @vpl[acmag] = 1
  alter @ipl[acmag] = 0
  ac dec 40 1e5 2e10
  let tv = -(v(f0) + $signs[$k] * v(f2)) / (v(t0) + $signs[$k] * v(t2))
  let tvl = -v(fl) / v(tl)
  set pv = $curplot

  * current injection
  alter @vp0[acmag] = 0
  alter @vp1[acmag] = 0
  alter @vp2[acmag] = 0
  alter @vp3[acmag] = 0
  alter @ip0[acmag] = 1
  alter @ip1[acmag] = 1
  alter @ip2[acmag] = 1
  alter @ip3[acmag] = 1
  alter @vpl[acmag] = 0
  alter @ipl[acmag] = 1
  ac dec 40 1e5 2e10
  let ix = -(i(vp0) + $signs[$k] * i(vp2)) / 2
  let ixl = -i(vpl)

  * margin of the pair, then of the LNTA in the first case
  set m = 1
  set last = 1
  if $k eq 1
    set last = 2
  end
  while $m le $last
    if $m eq 1
      let ti = (1 - ix) / ix
      let tv = {$pv}.tv
    else
      let ti = (1 - ixl) / ixl
      let tv = {$pv}.tvl
    end
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tm = mag(t)
    let tp = 180 / pi * ph(t)
    let n = length(tm)
    let m1 = tm[0,n-2] - 1
    let m2 = tm[1,n-1] - 1
    let x = (m1 * m2 le 0)
    let pmc = x * (180 - abs(tp[1,n-1])) + (1 - x) * 180
    let pm = vecmin(pmc)
    let tre = real(t)
    let tim = imag(t)
    let c = (tim[0,n-2] * tim[1,n-1] le 0) * (tre[1,n-1] lt -1)
    if vecmax(c) > 0
      let pm = -vecmax(c * db(tm[1,n-1]))
    end
    if $m eq 1
      set pm_$cases[$k] = "$&pm"
    else
      set pm_lnta = "$&pm"
    end
    let next = $m + 1
    set m = "$&next"
  end
  let next = $k + 1
  set k = "$&next"
end

* smaller of the two modes
let a = $pm_off_dm
let b = $pm_off_cm
let pm_tia = a
if b < a
  let pm_tia = b
end
let a = $pm_on_dm
let b = $pm_on_cm
let pm_aux = a
if b < a
  let pm_aux = b
end
echo "aux_pm_deg = $&pm_aux"
echo "tia_pm_deg = $&pm_tia"
echo "lnta_pm_deg = $pm_lnta"
echo "aux_dm_pm_deg = $pm_on_dm"
echo "aux_cm_pm_deg = $pm_on_cm"
echo "tia_dm_pm_deg = $pm_off_dm"
echo "tia_cm_pm_deg = $pm_off_cm"
echo "aux_lo_stopped_pm_deg = $pm_on_dm_open"
.endc

.end
