* ISARO switch quad, gates AC-coupled from the LO drivers

.subckt mixer rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 vsw vss

* switches, phase k connects rf_mix to x_k
XSW0 rf_mix g0 x0 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   ; 18 ohm at tt, 21 ohm at ss and 85 C
XSW1 rf_mix g1 x1 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
XSW2 rf_mix g2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
XSW3 rf_mix g3 x3 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u

* gate coupling caps
XCC0 lo0 g0 cap_cmim w=15u l=15u           ; 340 fF, coupling ratio about 0.9 with the gate
XCC1 lo1 g1 cap_cmim w=15u l=15u
XCC2 lo2 g2 cap_cmim w=15u l=15u
XCC3 lo3 g3 cap_cmim w=15u l=15u

* gate bias feeds
XRB0 vsw g0 vss rhigh w=0.5u l=12u b=0       ; about 36 kohm, 14 ns with the gate node
XRB1 vsw g1 vss rhigh w=0.5u l=12u b=0
XRB2 vsw g2 vss rhigh w=0.5u l=12u b=0
XRB3 vsw g3 vss rhigh w=0.5u l=12u b=0

* wire estimates
Cw_mix rf_mix vss 30f
Cw_g0 g0 vss 8f
Cw_g1 g1 vss 8f
Cw_g2 g2 vss 8f
Cw_g3 g3 vss 8f
Cw_lo0 lo0 vss 15f                       ; cap bottom plate and wire
Cw_lo1 lo1 vss 15f
Cw_lo2 lo2 vss 15f
Cw_lo3 lo3 vss 15f

.ends mixer
