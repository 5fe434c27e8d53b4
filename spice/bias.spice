* ISARO bias: rsil constant-gm reference, current outputs and switch-gate bias

.subckt bias vdd vss ib_lnta ib_tiai ib_tiaq ib_aux vsw

* beta multiplier, 25 uA a branch
* XM1 runs in strong inversion, where gm R = 2 (1 - 1/sqrt(K)) holds best over corners.
XM1 vn vn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u           ; gm device, 6 uA/um
XM2 vp vn ns vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=5.44p pd=17.5u ps=34.7u           ; K = 4, two pairs either side of XM1
XM3 vp vp vdd vdd sg13_lv_pmos w=12.5u l=1u ng=2 ad=4.25p as=2.38p pd=26.4u ps=13.3u         ; outer fingers of ABBA
XM4 vn vp vdd vdd sg13_lv_pmos w=12.5u l=1u ng=2 ad=2.38p as=2.38p pd=13.3u ps=13.3u         ; inner fingers

* XRS, 4.14 kohm at tt, gm of XM1 near 1/R
* The kit's rsil cell draws no bends, so XRS is eight straight segments joined in Metal1.
* The kit adds about 18 ohm a segment for its two heads.
XRS_1 ns rs_1 vss rsil w=0.5u l=37.09u b=0
XRS_2 rs_1 rs_2 vss rsil w=0.5u l=37.09u b=0
XRS_3 rs_2 rs_3 vss rsil w=0.5u l=37.09u b=0
XRS_4 rs_3 rs_4 vss rsil w=0.5u l=37.09u b=0
XRS_5 rs_4 rs_5 vss rsil w=0.5u l=37.09u b=0
XRS_6 rs_5 rs_6 vss rsil w=0.5u l=37.09u b=0
XRS_7 rs_6 rs_7 vss rsil w=0.5u l=37.09u b=0
XRS_8 rs_7 vss vss rsil w=0.5u l=37.09u b=0

* start-up
* A 1 ms supply ramp couples almost no charge into vp, so we never rely on it to leave the zero state.
* XMSU holds vs high until XMSS sees the reference current, and XMSK pulls vp down meanwhile.
XMSU vs vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; weak pull-up, under 1 uA
XMSS vs vn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; mirrors 12 uA once running
XMSK vp vs vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* current outputs, 50 uA each
* Slightly under 2x XM1 because the outputs sit at a higher Vds than the diode.
XMOL ib_lnta vn vss vss sg13_lv_nmos w=7.25u l=1u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
XMOI ib_tiai vn vss vss sg13_lv_nmos w=7.25u l=1u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
XMOQ ib_tiaq vn vss vss sg13_lv_nmos w=7.25u l=1u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
XMOA ib_aux vn vss vss sg13_lv_nmos w=7.25u l=1u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u

* switch-gate bias: TIA input replica plus one switch threshold
XM5 vsw vp vdd vdd sg13_lv_pmos w=29u l=1u ng=4 ad=5.51p as=7.69p pd=30.5u ps=45.6u        ; 58 uA, one TIA amplifier finger
XMT vsw vsw nr vss sg13_lv_nmos w=58u l=0.13u ng=10 ad=11p as=12.8p pd=61.8u ps=74u         ; switch length at 1 uA/um
XMR nr nr vss vss sg13_lv_nmos w=2.75u l=0.25u ng=1 ad=0.935p as=0.935p pd=6.18u ps=6.18u    ; TIA nMOS density
XCSW vsw vss cap_cmim w=45u l=45u                                                         ; 3 pF against the LO kick

* dummies at the ends of the mirror rows and of XRS
XDN1 vss vss vss vss sg13_lv_nmos w=7.25u l=1u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
XDN2 vss vss vss vss sg13_lv_nmos w=7.25u l=1u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
XDP1 vdd vdd vdd vdd sg13_lv_pmos w=6.25u l=1u ng=1 ad=2.13p as=2.13p pd=13.2u ps=13.2u
XDP2 vdd vdd vdd vdd sg13_lv_pmos w=6.25u l=1u ng=1 ad=2.13p as=2.13p pd=13.2u ps=13.2u
XRD1 vss vss vss rsil w=0.5u l=37.09u b=0
XRD2 vss vss vss rsil w=0.5u l=37.09u b=0

.ends bias
