* ISARO switch quad, gates AC-coupled from the LO drivers

.subckt mixer rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 vsw vss

* switches, phase k connects rf_mix to x_k
* Each switch is drawn as two halves in one row, phases 0 1 2 3 3 2 1 0, with rf_mix
* on the strips the halves share, so the halves carry the drawn junction areas.
XSW0A rf_mix g0 x0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u   ; 40u in all, 18.5 ohm at tt with the gate 1.15 V over a 0.47 V channel, 21 ohm at ss and 85 C
XSW0B rf_mix g0 x0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW1A rf_mix g1 x1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW1B rf_mix g1 x1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW2A rf_mix g2 x2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW2B rf_mix g2 x2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW3A rf_mix g3 x3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u
XSW3B rf_mix g3 x3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u

* row end dummies, off, outer strip on vss
XDUML rf_mix vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=1.7p pd=5.38u ps=10.68u
XDUMR rf_mix vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=1.7p pd=5.38u ps=10.68u

* gate coupling caps
XCC0 lo0 g0 cap_cmim w=15u l=15u           ; 340 fF, coupling ratio 0.84 to 0.9 with the gate on and off
XCC1 lo1 g1 cap_cmim w=15u l=15u
XCC2 lo2 g2 cap_cmim w=15u l=15u
XCC3 lo3 g3 cap_cmim w=15u l=15u

* gate bias feeds
XRB0 vsw g0 vss rhigh w=0.5u l=12u b=0       ; about 36 kohm, 14 ns with the gate node
XRB1 vsw g1 vss rhigh w=0.5u l=12u b=0
XRB2 vsw g2 vss rhigh w=0.5u l=12u b=0
XRB3 vsw g3 vss rhigh w=0.5u l=12u b=0

.ends mixer
