ISARO lo_gen bench: the LO generator alone, loaded by four switch gate networks

.include ../spice/lo_gen.spice

* supplies; the divider starts from zero on its ramp
VDD vdd 0 PWL(0 0 1n {vdd})
VHALF half 0 {vdd/2}

* 3.2 GHz clock, 30 ps edges, 50 ohm source
VCLK clk_src 0 PULSE(0 {vdd} 1.5n 30p 30p 126.25p 312.5p)
RCLK clk_src clk_in 50

XLO clk_in lo0 lo1 lo2 lo3 vdd 0 lo_gen

* gate networks as in the switch quad: coupling cap, rhigh feed and the two switch halves,
* channel and gate bias at the receiver's operating levels
VSW vsw_src 0 0.95
RSW vsw_src vsw 100
CSW vsw 0 3p
VCH ch 0 0.53
XCC0 lo0 g0 cap_cmim w=15u l=15u
XCC1 lo1 g1 cap_cmim w=15u l=15u
XCC2 lo2 g2 cap_cmim w=15u l=15u
XCC3 lo3 g3 cap_cmim w=15u l=15u
XRB0 vsw g0 0 rhigh w=0.5u l=12u b=0
XRB1 vsw g1 0 rhigh w=0.5u l=12u b=0
XRB2 vsw g2 0 rhigh w=0.5u l=12u b=0
XRB3 vsw g3 0 rhigh w=0.5u l=12u b=0
XSW0A ch g0 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW0B ch g0 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW1A ch g1 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW1B ch g1 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW2A ch g2 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW2B ch g2 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW3A ch g3 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW3B ch g3 ch 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u

* Gates start at their steady low level, vsw less a quarter of the coupled swing.
.ic v(g0)={0.95-0.225*vdd} v(g1)={0.95-0.225*vdd} v(g2)={0.95-0.225*vdd} v(g3)={0.95-0.225*vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(g0) v(g1) v(g2) v(g3) v(half) v(vsw) vdd#branch
tran 3p 17n 9n 3p

* frequency over four periods
meas tran ta when v(lo0)=v(half) rise=1 from=10n
meas tran tb when v(lo0)=v(half) rise=5 from=10n
let freq = 4/(tb - ta)/1e6

* gaps, falling phase to the next rising, at half supply and at the gate turn-on level
set first = ( lo0 lo1 lo2 lo3 g0 g1 g2 g3 )
set next = ( lo1 lo2 lo3 lo0 g1 g2 g3 g0 )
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

* supply current over four periods
meas tran iavg avg i(vdd) from=11n to=16n
let idd = -iavg*1e3

echo "freq_mhz = $&freq"
echo "gap_ps = $&gap_ps"
echo "idd_ma = $&idd"
.endc

.end
