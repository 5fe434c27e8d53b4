ISARO lo bench: lo_gen driving the switch quad

.include ../spice/lo_gen.spice
.include ../spice/core.spice

* Levels that the TIAs and the bias block will give, fitted on vdd through the three
* locked corners because a corner has no .param of its own. From the gm/ID tables the
* TIA input is the nMOS Vgs at gm/ID 10 and L 0.25 (0.47, 0.57, 0.36 V), and the switch
* threshold is Vgs at 1 uA/um plus 80 mV of body effect (0.45, 0.55, 0.34 V).
* A run at ss and 85 C therefore gets the cold slow levels, about 0.2 V high.
.param vch_v = {0.47 - 0.875*(vdd - 1.2)}
.param vsw_v = {0.92 - 1.75*(vdd - 1.2)}
.param ggate = {vsw_v - 0.225*vdd}

* supplies, the divider starts from zero on the ramp
VDDLO vdd_lo 0 PWL(0 0 1n {vdd})
VHALF half 0 {vdd/2}

* 3.2 GHz clock, 30 ps edges, 50 ohm source
VCLK clk_src 0 PULSE(0 {vdd} 1.5n 30p 30p 126.25p 312.5p)
RCLK clk_src clk_in 50

XLO clk_in lo0 lo1 lo2 lo3 vdd_lo 0 lo_gen
XMIX rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 vsw 0 mixer

* switch gate bias
VSW vsw_src 0 {vsw_v}
RSW vsw_src vsw 1k

* TIA inputs at their level through 75 ohm, and 0.1 V across the switch path for Ron
VCH vch 0 {vch_v}
RX0 x0 vch 75
RX1 x1 vch 75
RX2 x2 vch 75
RX3 x3 vch 75
VRF rf_src 0 {vch_v + 0.1}
RRF rf_src rf_mix 200

* gate caps start charged as in steady state, with every phase low
.ic v(xmix.g0)={ggate} v(xmix.g1)={ggate} v(xmix.g2)={ggate} v(xmix.g3)={ggate}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(xmix.g0) v(xmix.g1) v(xmix.g2) v(xmix.g3)
save v(rf_mix) v(x0) v(x1) v(x2) v(x3) v(vch) v(vsw) v(half) vddlo#branch
tran 3p 20n 9n 3p

* frequency over six periods
meas tran ta when v(lo0)=v(half) rise=1 from=10n
meas tran tb when v(lo0)=v(half) rise=7 from=10n
let freq = 6/(tb - ta)/1e6

* gaps, falling phase to the next rising, at half supply and at the gate turn-on level
set first = ( lo0 lo1 lo2 lo3 xmix.g0 xmix.g1 xmix.g2 xmix.g3 )
set next = ( lo1 lo2 lo3 lo0 xmix.g1 xmix.g2 xmix.g3 xmix.g0 )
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
  meas tran vc find v(vch) at=$&tmid
  let r = (vm - vx)/((vx - vc)/75)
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

echo "freq_mhz = $&freq"
echo "gap_ps = $&gap_ps"
echo "ron_ohm = $&ron"
echo "vox_max_v = $&vox"
echo "idd_lo_ma = $&idd"
.endc

.end
