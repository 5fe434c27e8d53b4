* ISARO aux Gm: split-gate inverter slices with header and footer switches

.subckt aux_gm in out vbp en g0 g1 vdd vss

* control inverters, rail to rail
XIENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIG0N g0b g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIG0P g0b g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIG1N g1b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIG1P g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable header and footer, shared by every slice
* Their resistance degenerates the slices, so they are wide (about 6% of gm each).
XHEN sp enb vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 ad=17p as=20.4p pd=103u ps=124u   ; ~21 ohm, 10 mV at code 2
XFEN sn en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.7u ps=53.4u       ; ~15 ohm

* code switches in series with the enable pair
XH1 sp1 g1b sp vdd sg13_lv_pmos w=48u l=0.13u ng=6 ad=8.16p as=10.9p pd=50u ps=66.7u      ; ~43 ohm, 200 uA
XF1 sn1 g1 sn vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u       ; ~38 ohm
XH0 sp0 g0b sp vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.4u ps=38u      ; ~86 ohm, 100 uA
XF0 sn0 g0 sn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u       ; ~76 ohm

* pMOS gate coupling and feed
XCP in gp cap_cmim w=25.8u l=25.8u                ; 1 pF, ten times the pMOS gates
XRF vbp gp vss rhigh w=0.5u l=18u b=0             ; ~50 kohm, 3 MHz with 1 pF, 50 ns for start-up

* slices at 12.5 uA a finger, L 0.25: nMOS gm/ID 12, pMOS gm/ID 8
* A unit slice is 8 fingers (100 uA). The pMOS runs at lower gm/ID to keep its gate load small.
* base slice, on with en: 3 units
XNB out in sn vss sg13_lv_nmos w=28.56u l=0.25u ng=24 ad=4.86p as=5.26p pd=36.7u ps=39.8u   ; 1.19 um a finger
XPB out gp sp vdd sg13_lv_pmos w=37.44u l=0.25u ng=24 ad=6.36p as=6.9p pd=45.6u ps=49.4u   ; 1.56 um a finger
* code bit 1: 2 units
XN1 out in sn1 vss sg13_lv_nmos w=19.04u l=0.25u ng=16 ad=3.24p as=3.64p pd=24.5u ps=27.5u
XP1 out gp sp1 vdd sg13_lv_pmos w=24.96u l=0.25u ng=16 ad=4.24p as=4.77p pd=30.4u ps=34.2u
* code bit 0: 1 unit
XN0 out in sn0 vss sg13_lv_nmos w=9.52u l=0.25u ng=8 ad=1.62p as=2.02p pd=12.2u ps=15.3u
XP0 out gp sp0 vdd sg13_lv_pmos w=12.48u l=0.25u ng=8 ad=2.12p as=2.65p pd=15.2u ps=19u

* wire estimates
Cw_out out vss 20f
Cw_gp gp vss 5f
Cw_sp sp vss 10f
Cw_sn sn vss 10f

.ends aux_gm
