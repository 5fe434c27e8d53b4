ISARO lo_gen bench: the LO generator alone, driving four switch gate networks

.include ../spice/lo_gen.spice
.include reg_clk.spice

* supplies, the LO generator on its own ramp
VDD vdd 0 {vdd}
VDDLO vdd_lo 0 PWL(0 0 1n {vdd})
VHALF half 0 {vdd/2}

* 3.2 GHz clock, 30 ps edges, 50 ohm source
VCLK clk_src 0 PULSE(0 {vdd} 1.5n 30p 30p 126.25p 312.5p)
RCLK clk_src clk_in 50

XLO clk_in lo0 lo1 lo2 lo3 lo_mon vdd_lo 0 lo_gen

* switch gate bias from a divider, 0.79 of the supply (0.947 V from the reference at tt)
.param ksw=0.79
RSW1 vdd vsw 2.1k
RSW2 vsw 0 7.9k
CSW vsw 0 10p

* switch channels at the TIA input level
VCH vch_src 0 0.53
RCH vch_src vch 10
CCH vch 0 100p

* gate networks as in the switch quad: coupling cap, bias feed, switch in two halves
XCC0 lo0 g0 cap_cmim w=15u l=15u
XCC1 lo1 g1 cap_cmim w=15u l=15u
XCC2 lo2 g2 cap_cmim w=15u l=15u
XCC3 lo3 g3 cap_cmim w=15u l=15u
XRB0 vsw g0 0 rhigh w=0.5u l=12u b=0
XRB1 vsw g1 0 rhigh w=0.5u l=12u b=0
XRB2 vsw g2 0 rhigh w=0.5u l=12u b=0
XRB3 vsw g3 0 rhigh w=0.5u l=12u b=0
XSW0A vch g0 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW0B vch g0 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW1A vch g1 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW1B vch g1 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW2A vch g2 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW2B vch g2 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW3A vch g3 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW3B vch g3 vch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u

* lo_mon into the register's lo_clk
XREG lo_mon vdd 0 reg_clk

* Gate caps start charged as in steady state with every phase low, a quarter of the
* coupled swing (0.9 of the supply) below their mean, vsw
.ic v(g0)={(ksw-0.225)*vdd} v(g1)={(ksw-0.225)*vdd} v(g2)={(ksw-0.225)*vdd} v(g3)={(ksw-0.225)*vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(g0) v(g1) v(g2) v(g3) v(lo_mon) v(vsw) v(half) v(vdd) vddlo#branch
tran 3p 20n 9n 3p

* frequency over four periods
* Four periods fit the record even for a divider that slips to seven clocks a period, so a
* wrong count prints a wrong frequency rather than a failed measure.
meas tran ta when v(lo0)=v(half) rise=1 from=10n
meas tran tb when v(lo0)=v(half) rise=5 from=10n
let freq = 4/(tb - ta)/1e6

* gaps, falling phase to the next rising, at half supply and at the gate turn-on level
set first = ( lo0 lo1 lo2 lo3 g0 g1 g2 g3 )
set next = ( lo1 lo2 lo3 lo0 g1 g2 g3 g0 )
set level = ( half half half half vsw vsw vsw vsw )
let gap = 1
let gapk = vector(8)
let gapk = gapk + 1
let n = 1
while n <= 2
  let k = 1
  while k <= 8
    let tf = 1
    let tr = 0
    meas tran tf when v($first[$&k])=v($level[$&k]) fall=$&n from=10n
    let tstart = tf - 150p
    meas tran tr when v($next[$&k])=v($level[$&k]) rise=1 from=$&tstart
    let kk = k - 1
    if tr - tf < gapk[kk]
      let gapk[kk] = tr - tf
    end
    if tr - tf < gap
      let gap = tr - tf
    end
    let k = k + 1
  end
  let n = n + 1
end
let gap_ps = gap*1e12
let gap01_half = gapk[0]*1e12
let gap12_half = gapk[1]*1e12
let gap23_half = gapk[2]*1e12
let gap30_half = gapk[3]*1e12
let gap01_vsw = gapk[4]*1e12
let gap12_vsw = gapk[5]*1e12
let gap23_vsw = gapk[6]*1e12
let gap30_vsw = gapk[7]*1e12

* LO monitor: one period from its first rise after 10 ns, and its edges
meas tran mr1 when v(lo_mon)=v(half) rise=1 from=10n
meas tran mf1 when v(lo_mon)=v(half) fall=1 from=$&mr1
meas tran mr2 when v(lo_mon)=v(half) rise=1 from=$&mf1
let mon_high = (mf1 - mr1)*1e12
let mon_low = (mr2 - mf1)*1e12
let mon_duty = mon_high/(mon_high + mon_low)

* LO generator supply current over eight periods
meas tran iavg avg i(vddlo) from=10n to=20n
let idd = -iavg*1e3

echo "freq_mhz = $&freq"
echo "gap_ps = $&gap_ps"
echo "gap01_half_ps = $&gap01_half"
echo "gap12_half_ps = $&gap12_half"
echo "gap23_half_ps = $&gap23_half"
echo "gap30_half_ps = $&gap30_half"
echo "gap01_vsw_ps = $&gap01_vsw"
echo "gap12_vsw_ps = $&gap12_vsw"
echo "gap23_vsw_ps = $&gap23_vsw"
echo "gap30_vsw_ps = $&gap30_vsw"
echo "mon_duty = $&mon_duty"
echo "idd_ma = $&idd"
.endc

.end
