* ISARO core: switch quad, four high-pass networks and four aux Gm stages

.include mixer.spice
.include hpf.spice
.include aux_gm.spice
.include aux_bias.spice

.subckt core rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 y0 y1 y2 y3 vsw ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd vss

* switch quad
XMIX rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 vsw vss mixer

* aux gate biases and vb decoupling
XBIAS ib_aux vb vdd vss aux_bias

* high-pass networks, hpf k reads y of the opposite phase
XHPF0 y2 h0 vb cap_code0 cap_code1 vss hpf
XHPF1 y3 h1 vb cap_code0 cap_code1 vss hpf
XHPF2 y0 h2 vb cap_code0 cap_code1 vss hpf
XHPF3 y1 h3 vb cap_code0 cap_code1 vss hpf

* aux stages, aux k drives x k
XAUX0 h0 x0 ib_aux aux_en gm_code0 gm_code1 vdd vss aux_gm
XAUX1 h1 x1 ib_aux aux_en gm_code0 gm_code1 vdd vss aux_gm
XAUX2 h2 x2 ib_aux aux_en gm_code0 gm_code1 vdd vss aux_gm
XAUX3 h3 x3 ib_aux aux_en gm_code0 gm_code1 vdd vss aux_gm

.ends core
