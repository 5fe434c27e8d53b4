ISARO lo_stop bench: the LO generator with its clock stopped high and stopped low

.include ../spice/lo_gen.spice
.include reg_clk.spice

* Eight copies side by side: four see their clock stop high, four low, after 24 to 27
* cycles, so that every counter state is held at each clock level. Each copy has its own
* supply, so that its current can be read, and starts from a ramp.
.param tclk=312.5p
.param tdclk=1.5n

VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* switch gate bias from a divider, 0.79 of the supply
.param ksw=0.79
RSW1 vdd vsw 2.1k
RSW2 vsw 0 7.9k
CSW vsw 0 10p

* switch channels at the TIA input level
VCH vch_src 0 0.53
RCH vch_src vch 10
CCH vch 0 100p

* One copy: 3.2 GHz clock with 30 ps edges through 50 ohm, held at rest after ncycles,
* the LO generator, the switch quad's gate networks and the register's clock input
.subckt lo_stopped lo0 lo1 lo2 lo3 lo_mon vlo vsw vch vdd rest=0 ncycles=24
VCLK clk_src 0 PULSE({rest} {vdd - rest} {tdclk} 30p 30p 126.25p {tclk} {ncycles})
RCLK clk_src clk_in 50
XLO clk_in lo0 lo1 lo2 lo3 lo_mon vlo 0 lo_gen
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
XREG lo_mon vdd 0 reg_clk
.ic v(g0)={(ksw-0.225)*vdd} v(g1)={(ksw-0.225)*vdd} v(g2)={(ksw-0.225)*vdd} v(g3)={(ksw-0.225)*vdd}
.ends lo_stopped

VH0 vh0 0 PWL(0 0 1n {vdd})
VH1 vh1 0 PWL(0 0 1n {vdd})
VH2 vh2 0 PWL(0 0 1n {vdd})
VH3 vh3 0 PWL(0 0 1n {vdd})
VL0 vl0 0 PWL(0 0 1n {vdd})
VL1 vl1 0 PWL(0 0 1n {vdd})
VL2 vl2 0 PWL(0 0 1n {vdd})
VL3 vl3 0 PWL(0 0 1n {vdd})
XH0 h00 h01 h02 h03 h0m vh0 vsw vch vdd lo_stopped rest={vdd} ncycles=24
XH1 h10 h11 h12 h13 h1m vh1 vsw vch vdd lo_stopped rest={vdd} ncycles=25
XH2 h20 h21 h22 h23 h2m vh2 vsw vch vdd lo_stopped rest={vdd} ncycles=26
XH3 h30 h31 h32 h33 h3m vh3 vsw vch vdd lo_stopped rest={vdd} ncycles=27
XL0 l00 l01 l02 l03 l0m vl0 vsw vch vdd lo_stopped rest=0 ncycles=24
XL1 l10 l11 l12 l13 l1m vl1 vsw vch vdd lo_stopped rest=0 ncycles=25
XL2 l20 l21 l22 l23 l2m vl2 vsw vch vdd lo_stopped rest=0 ncycles=26
XL3 l30 l31 l32 l33 l3m vl3 vsw vch vdd lo_stopped rest=0 ncycles=27

.options method=gear reltol=1e-4

.control
set num_threads=1
set outputs = ( h00 h01 h02 h03 h0m h10 h11 h12 h13 h1m h20 h21 h22 h23 h2m h30 h31 h32 h33 h3m )
set outputs = ( $outputs l00 l01 l02 l03 l0m l10 l11 l12 l13 l1m l20 l21 l22 l23 l2m l30 l31 l32 l33 l3m )
save $outputs v(xh0.g0) v(vdd) vh0#branch vh1#branch vh2#branch vh3#branch vl0#branch vl1#branch vl2#branch vl3#branch
tran 1n 2.03u 0 1n

* transitions through half supply from 1 ns after each copy's last clock edge
let half = 0.5*mean(v(vdd))
let np = length(time)
let t = time[1,np-1]
let changes_high = 0
let changes_low = 0
let copy = 0
while copy < 4
  let tlast = 1.5n + (24 + copy)*312.5p
  let win = t gt (tlast + 1n)
  let pin = 1
  while pin <= 5
    let kh = copy*5 + pin
    let kl = kh + 20
    let state = v($outputs[$&kh]) gt half
    let changes_high = changes_high + mean(abs(state[1,np-1] - state[0,np-2])*win)*(np-1)
    let state = v($outputs[$&kl]) gt half
    let changes_low = changes_low + mean(abs(state[1,np-1] - state[0,np-2])*win)*(np-1)
    let pin = pin + 1
  end
  let copy = copy + 1
end

* largest block current over the last 100 ns of the stop
set copies = ( vh0 vh1 vh2 vh3 vl0 vl1 vl2 vl3 )
let idd = vector(8)
let k = 0
while k < 8
  let k1 = k + 1
  meas tran iend avg i($copies[$&k1]) from=1.93u to=2.03u
  let idd[k] = -iend*1e6
  let k = k + 1
end
let idd_high = vecmax(idd[0,3])
let idd_low = vecmax(idd[4,7])

echo "phase_changes_high = $&changes_high"
echo "phase_changes_low = $&changes_low"
echo "idd_stop_high_ua = $&idd_high"
echo "idd_stop_low_ua = $&idd_low"
.endc

.end
