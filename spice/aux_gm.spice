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
* Fingers are 5 um and 2.5 um to keep the switch rows short.
XHEN sp enb vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u     ; ~21 ohm, 10 mV at code 2
XFEN sn en vss vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u       ; ~15 ohm

* code switches in series with the enable pair, 4 um and 2 um fingers
XH1 sp1 g1b sp vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u     ; ~43 ohm, 200 uA
XF1 sn1 g1 sn vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u        ; ~38 ohm
XH0 sp0 g0b sp vdd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u       ; ~86 ohm, 100 uA
XF0 sn0 g0 sn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u          ; ~76 ohm

* keepers, on only while the stage is off
* They pull the header side to vss and the footer side to vdd, so every slice of an off stage
* is reverse biased and its inner nodes sit at a rail with no current through the slices.
XKSP sp enb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XKSP1 sp1 enb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XKSP0 sp0 enb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XKSN sn en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XKSN1 sn1 en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XKSN0 sn0 en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* pMOS gate coupling and feed
* The feed's noise current flows through the cap into the high-pass output, so a large cap
* with a short feed beats a long feed, and the 30 ns time constant of start-up is kept.
XCP in gp cap_cmim w=32u l=83.2u                  ; 4 pF, forty times the pMOS gates
XRF vbp gp vss rhigh w=0.5u l=2.25u b=0           ; 7.6 kohm, 5 MHz with 4 pF

* slices at 12.5 uA a finger, L 0.25: nMOS gm/ID 12, pMOS gm/ID 8
* A unit slice is 8 fingers (100 uA). The pMOS runs at lower gm/ID to keep its gate load small.
* Each row is one 48-finger strip with out on every other diffusion. The sources between
* are shared by two fingers of one slice and spread in a mirrored order, so the three
* slices share a centroid. Junction areas follow that sharing.
* base slice, on with en: 3 units
XNB out in sn vss sg13_lv_nmos w=28.56u l=0.25u ng=24 ad=5.43p as=5.43p pd=37.68u ps=37.68u   ; 1.19 um a finger
XPB out gp sp vdd sg13_lv_pmos w=37.44u l=0.25u ng=24 ad=7.11p as=7.11p pd=46.56u ps=46.56u   ; 1.56 um a finger
* code bit 1: 2 units
XN1 out in sn1 vss sg13_lv_nmos w=19.04u l=0.25u ng=16 ad=3.62p as=3.62p pd=25.12u ps=25.12u
XP1 out gp sp1 vdd sg13_lv_pmos w=24.96u l=0.25u ng=16 ad=4.74p as=4.74p pd=31.04u ps=31.04u
* code bit 0: 1 unit
XN0 out in sn0 vss sg13_lv_nmos w=9.52u l=0.25u ng=8 ad=1.81p as=1.81p pd=12.56u ps=12.56u
XP0 out gp sp0 vdd sg13_lv_pmos w=12.48u l=0.25u ng=8 ad=2.37p as=2.37p pd=15.52u ps=15.52u

.ends aux_gm
