* ISARO aux bias: gate biases of the four aux stages and the vb decoupling

.subckt aux_bias ib_aux vb vdd vss

* Replicas of one aux unit slice with dummy header and footer, so the aux stages carry
* their design current with the output at the TIA input level.
XPDH hd vss vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.53p as=3.06p pd=9.68u ps=19.4u           ; dummy header, 11 mV like the slices
XPD ib_aux ib_aux hd vdd sg13_lv_pmos w=6.24u l=0.25u ng=4 ad=1.06p as=1.59p pd=7.6u ps=11.4u    ; diode, 4 slice fingers at 50 uA give vbp
XPMH hm vss vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XPM vb ib_aux hm vdd sg13_lv_pmos w=3.12u l=0.25u ng=2 ad=0.53p as=1.06p pd=3.8u ps=7.6u         ; mirror, 25 uA
XND vb vb nf vss sg13_lv_nmos w=2.48u l=0.25u ng=2 ad=0.405p as=0.809p pd=3.06u ps=6.12u          ; diode, 2 slice fingers give vb
XNDF nf vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u          ; dummy footer

* vb decoupling, 10 pF
* The four second shunts return to vb, whose diode alone is about 2 kohm, so it needs a cap.
* Drawn as four units because one MIM may not exceed 5625 um2.
XCVB0 vb vss cap_cmim w=41u l=41u                ; 2.5 pF
XCVB1 vb vss cap_cmim w=41u l=41u
XCVB2 vb vss cap_cmim w=41u l=41u
XCVB3 vb vss cap_cmim w=41u l=41u

.ends aux_bias
