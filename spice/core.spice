* ISARO core: switch quad, four high-pass networks and four aux Gm stages

.include mixer.spice
.include hpf.spice
.include aux_gm.spice

.subckt core rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 y0 y1 y2 y3 vsw ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd vss

* switch quad
XMIX rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 vsw vss mixer

* aux gate biases
* Replicas of one aux unit slice with dummy header and footer, so the aux stages carry
* their design current with the output at the TIA input level.
XPDH hd vss vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.53p as=3.06p pd=9.68u ps=19.4u           ; dummy header, 11 mV like the slices
XPD ib_aux ib_aux hd vdd sg13_lv_pmos w=6.24u l=0.25u ng=4 ad=1.06p as=1.59p pd=7.6u ps=11.4u    ; diode, 4 slice fingers at 50 uA give vbp
XPMH hm vss vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XPM vb ib_aux hm vdd sg13_lv_pmos w=3.12u l=0.25u ng=2 ad=0.53p as=1.06p pd=3.8u ps=7.6u         ; mirror, 25 uA
XND vb vb nf vss sg13_lv_nmos w=2.48u l=0.25u ng=2 ad=0.405p as=0.809p pd=3.06u ps=6.12u          ; diode, 2 slice fingers give vb
XNDF nf vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u          ; dummy footer

* vb decoupling
* The four second shunts return to vb, whose diode alone is about 2 kohm, so it needs a cap.
XCVB vb vss cap_cmim w=82u l=82u                 ; 10 pF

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

* wire estimates
Cw_vb vb vss 50f
Cw_vbp ib_aux vss 50f
Cw_x0 x0 vss 30f
Cw_x1 x1 vss 30f
Cw_x2 x2 vss 30f
Cw_x3 x3 vss 30f
Cw_y0 y0 vss 30f
Cw_y1 y1 vss 30f
Cw_y2 y2 vss 30f
Cw_y3 y3 vss 30f

.ends core
