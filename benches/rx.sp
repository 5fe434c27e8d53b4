ISARO rx bench: wanted alone, then wanted and blocker with the aux on and off
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include ../spice/isaro_rx.spice
.include reg_clk.spice

.param blocker=0 aux=1
* reltol 1e-3 halves the CPU time of each transient and moves every figure by less than
* 0.05 dB against 1e-4 (design notes, Run time).
.options method=gear reltol=1e-3 gmin=1e-11

* supply
vdd vdd 0 {vdd}

* RF port: -60 dBm wanted, -25 dBm blocker, 50 ohm, the largest DC block of the range
vsrc wanted 0 dc 0 sin(0 0.632m 820meg)
vblk blocker wanted dc 0 sin(0 {blocker} 880meg)
rsrc blocker port 50
cblock port rf_in 470p

* 3.2 GHz clock, 30 ps edges, 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

* default code: aux on, gm code 2, cap code 2
vaux aux_en 0 {aux*vdd}
vgm0 gm_code0 0 0
vgm1 gm_code1 0 {vdd}
vcap0 cap_code0 0 0
vcap1 cap_code1 0 {vdd}

xrx rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 lo_mon vdd 0 isaro_rx

* divider state for the operating point
* gmin is 1e-11, ten times the default, for the operating point of the run with the aux stages off.
.include divider_state.spice

* next stage, and the register's lo_clk on the LO monitor
xreg lo_mon vdd 0 reg_clk
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

.control
set num_threads=1
save v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

* The slowest mode, a ring near 9 MHz at fast, decays with about 25 ns, so 150 ns of
* settling precede a 50 ns record, one period of the 20 MHz grid.
tran 10p 200n 149.9n 10p
write rx_wanted.raw v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

alterparam blocker=35.6m
reset
save v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)
tran 10p 200n 149.9n 10p
write rx_aux_on.raw v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

alterparam aux=0
reset
save v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)
tran 10p 200n 149.9n 10p
write rx_aux_off.raw v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)
.endc
.end
