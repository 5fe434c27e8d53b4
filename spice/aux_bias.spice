* ISARO aux bias: gate biases of the four aux stages and the vb decoupling

.subckt aux_bias ib_aux vb vdd vss

* Replicas of one aux unit slice with dummy header and footer, so the aux stages carry
* their design current with the output at the TIA input level.
XPDH hd vss vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.53p as=3.06p pd=9.68u ps=19.4u           ; dummy header, 11 mV like the slices
XPD ib_aux ib_aux hd vdd sg13_lv_pmos w=6.24u l=0.25u ng=4 ad=1.06p as=1.59p pd=7.6u ps=11.4u    ; diode, 4 slice fingers at 50 uA give vbp
* The vb branch is sixteen slice fingers wide (200 uA), so that at start-up vb charges its decap,
* the four C2 and the four gate caps (about 50 pF) quickly, and so that its diode (about
* 250 ohm) stays well below the 577 ohm second shunts.
XPMH hm vss vdd vdd sg13_lv_pmos w=36u l=0.13u ng=8 ad=6.12p as=7.65p pd=38.72u ps=48.4u
XPM vb ib_aux hm vdd sg13_lv_pmos w=24.96u l=0.25u ng=16 ad=4.24p as=4.77p pd=30.4u ps=34.2u     ; mirror, 200 uA
XND vb vb nf vss sg13_lv_nmos w=19.84u l=0.25u ng=16 ad=3.24p as=3.64p pd=24.5u ps=27.5u         ; diode, 16 slice fingers give vb
XNDF nf vdd vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.04p as=2.55p pd=14.72u ps=18.4u         ; dummy footer

* vb decoupling, 10 pF
* Drawn as four units because one MIM may not exceed 5625 um2.
XCVB0 vb vss cap_cmim w=41u l=41u                ; 2.5 pF
XCVB1 vb vss cap_cmim w=41u l=41u
XCVB2 vb vss cap_cmim w=41u l=41u
XCVB3 vb vss cap_cmim w=41u l=41u

.ends aux_bias
