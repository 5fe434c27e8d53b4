ISARO lo bench: lo_gen driving the switch quad

.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include reg_clk.spice

* supplies, the divider on its own so that its current can be read
* The divider starts from zero on its ramp.
VDD vdd 0 {vdd}
VDDLO vdd_lo 0 PWL(0 0 1n {vdd})
VHALF half 0 {vdd/2}

* 3.2 GHz clock, 30 ps edges, 50 ohm source
VCLK clk_src 0 PULSE(0 {vdd} 1.5n 30p 30p 126.25p 312.5p)
RCLK clk_src clk_in 50

* receiver around the quad: vsw from the reference, x at the TIA inputs' own level
XBIAS vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
XLNTA rf_in rf_lnta ib_lnta vdd 0 lnta
XLO clk_in lo0 lo1 lo2 lo3 lo_mon vdd_lo 0 lo_gen
XCORE rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 y0 y1 y2 y3 vsw ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 core
XTIAI x0 x2 y0 y2 ib_tiai vdd 0 tia
XTIAQ x1 x3 y1 y3 ib_tiaq vdd 0 tia
CL0 y0 0 1p
CL1 y1 0 1p
CL2 y2 0 1p
CL3 y3 0 1p

* lo_mon into the register's lo_clk
XREG lo_mon vdd 0 reg_clk

* LNTA from an idle port, its output loaded as by the mixer, since the reference needs
* its ib_lnta load; the quad's rf_mix is left to the Ron feed below
RSRC src 0 50
CBLK src rf_in 470p
RML rf_lnta vml 70
VML vml 0 0.5

* default code
VAUX aux_en 0 {vdd}
VGM0 gm_code0 0 0
VGM1 gm_code1 0 {vdd}
VCAP0 cap_code0 0 0
VCAP1 cap_code1 0 {vdd}

* DC current through the switches for Ron, from the supply through 4.7 kohm
RRON vdd rf_mix 4.7k

* Gate caps start charged as in steady state with every phase low: the gate's mean is
* vsw, so its low level is vsw less a quarter of the swing coupled through the cap (0.9).
* The control section sets ggate from the operating point's vsw.
.param ggate=0.5
.ic v(xcore.xmix.g0)={ggate} v(xcore.xmix.g1)={ggate} v(xcore.xmix.g2)={ggate} v(xcore.xmix.g3)={ggate}

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let ggate = v(vsw) - 0.225 * v(vdd)
alterparam ggate = $&ggate
reset
save v(lo0) v(lo1) v(lo2) v(lo3) v(xcore.xmix.g0) v(xcore.xmix.g1) v(xcore.xmix.g2) v(xcore.xmix.g3)
save v(rf_mix) v(x0) v(x1) v(x2) v(x3) v(vsw) v(half) v(vdd) vddlo#branch v(lo_mon)
tran 3p 20n 9n 3p

* frequency over six periods
meas tran ta when v(lo0)=v(half) rise=1 from=10n
meas tran tb when v(lo0)=v(half) rise=7 from=10n
let freq = 6/(tb - ta)/1e6

* gaps, falling phase to the next rising, at half supply and at the gate turn-on level
set first = ( lo0 lo1 lo2 lo3 xcore.xmix.g0 xcore.xmix.g1 xcore.xmix.g2 xcore.xmix.g3 )
set next = ( lo1 lo2 lo3 lo0 xcore.xmix.g1 xcore.xmix.g2 xcore.xmix.g3 xcore.xmix.g0 )
set level = ( half half half half vsw vsw vsw vsw )
let gap = 1
let n = 1
while n <= 2
  let k = 1
  while k <= 8
    let tf = 1
    let tr = 0
    meas tran tf when v($first[$&k])=v($level[$&k]) fall=$&n from=10n
    let tstart = tf - 150p
    meas tran tr when v($next[$&k])=v($level[$&k]) rise=1 from=$&tstart
    if tr - tf < gap
      let gap = tr - tf
    end
    let k = k + 1
  end
  let n = n + 1
end
let gap_ps = gap*1e12

* on resistance at the middle of each phase
set xnode = ( x0 x1 x2 x3 )
let ron = 0
let k = 1
while k <= 4
  let tr = 0
  let tf = 0
  meas tran tr when v($first[$&k])=v(half) rise=1 from=15n
  meas tran tf when v($first[$&k])=v(half) fall=1 from=$&tr
  let tmid = (tr + tf)/2
  meas tran vm find v(rf_mix) at=$&tmid
  meas tran vx find v($xnode[$&k]) at=$&tmid
  meas tran vc find v(vdd) at=$&tmid
  let r = (vm - vx)/((vc - vm)/4.7k)
  if tf <= tr
    let r = 1e6
  end
  if r > ron
    let ron = r
  end
  let k = k + 1
end

* largest gate-oxide voltage over the record
let vox = 0
let k = 1
while k <= 4
  let kg = k + 4
  let gate = v($first[$&kg])
  let a = vecmax(abs(gate - v(rf_mix)))
  let b = vecmax(abs(gate - v($xnode[$&k])))
  if a > vox
    let vox = a
  end
  if b > vox
    let vox = b
  end
  let k = k + 1
end

* LO generator supply current over eight periods
meas tran iavg avg i(vddlo) from=10n to=20n
let idd = -iavg*1e3

* levels that the reference and the TIAs give
meas tran vsw_avg avg v(vsw) from=10n to=20n
meas tran vch_avg avg v(x0) from=10n to=20n
meas tran ghigh max v(xcore.xmix.g0) from=10n to=20n
meas tran glow min v(xcore.xmix.g0) from=10n to=20n

* LO monitor: one period from its first rise after 10 ns, and its edges
meas tran mr1 when v(lo_mon)=v(half) rise=1 from=10n
meas tran mf1 when v(lo_mon)=v(half) fall=1 from=$&mr1
meas tran mr2 when v(lo_mon)=v(half) rise=1 from=$&mf1
let mon_high = (mf1 - mr1)*1e12
let mon_low = (mr2 - mf1)*1e12
let mon_duty = mon_high/(mon_high + mon_low)
let mlow = 0.1*mean(v(vdd))
let mhigh = 0.9*mean(v(vdd))
let tedge = mr1 - 100p
meas tran mr10 when v(lo_mon)=$&mlow rise=1 from=$&tedge
meas tran mr90 when v(lo_mon)=$&mhigh rise=1 from=$&mr10
let tedge = mf1 - 100p
meas tran mf90 when v(lo_mon)=$&mhigh fall=1 from=$&tedge
meas tran mf10 when v(lo_mon)=$&mlow fall=1 from=$&mf90
let mon_tr = (mr90 - mr10)*1e12
let mon_tf = (mf10 - mf90)*1e12

echo "freq_mhz = $&freq"
echo "gap_ps = $&gap_ps"
echo "ron_ohm = $&ron"
echo "vox_max_v = $&vox"
echo "idd_lo_ma = $&idd"
echo "vsw_v = $&vsw_avg"
echo "vch_v = $&vch_avg"
echo "mon_duty = $&mon_duty"
echo "mon_high_ps = $&mon_high"
echo "mon_low_ps = $&mon_low"
echo "mon_tr_ps = $&mon_tr"
echo "mon_tf_ps = $&mon_tf"
.endc

.end
