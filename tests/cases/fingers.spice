* three fingers of one switch, alternating source and drain, a dummy, a longer device and a cap
.subckt quad a g b vss
X1 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1.5p pd=6u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 a vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X6 a b vss rsil l=33.2u w=1u
Cw1 a vss 1.5e-15
.ends quad
