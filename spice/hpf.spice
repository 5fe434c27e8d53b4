* ISARO high-pass: two-pole C-R-C-R ahead of one aux Gm stage

.subckt hpf in out vb c0 c1 vss

* first series cap, 1.05 pF at code 2
XC1 in a cap_cmim w=14.5u l=14.5u                ; 0.31 pF always in
XCU0 in s0 cap_cmim w=15.6u l=15.6u              ; 0.37 pF, code bit 0
XCU1 in s1 cap_cmim w=22.2u l=22.2u              ; 0.74 pF, code bit 1

* code switches
* The first shunt returns to vss, so these switches see 0 V and the full gate drive.
XSW0 s0 c0 a vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; ~150 ohm against 5.4 kohm at 80 MHz
XSW1 s1 c1 a vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u    ; ~76 ohm against 2.7 kohm

* bleeds hold an unselected code node near 0 V
XRB0 s0 vss vss rhigh w=0.5u l=16.4u b=3         ; ~200 kohm
XRB1 s1 vss vss rhigh w=0.5u l=16.4u b=3

* first shunt to vss, ~2.4 kohm
* The kit's rsil cell draws no bends, so each shunt is a string of straight segments joined
* in Metal1. The kit adds about 9 ohm a segment for its two ends, close to what the bends added.
XR1_1 a r1_1 vss rsil w=1u l=33.2u b=0
XR1_2 r1_1 r1_2 vss rsil w=1u l=33.2u b=0
XR1_3 r1_2 r1_3 vss rsil w=1u l=33.2u b=0
XR1_4 r1_3 r1_4 vss rsil w=1u l=33.2u b=0
XR1_5 r1_4 r1_5 vss rsil w=1u l=33.2u b=0
XR1_6 r1_5 r1_6 vss rsil w=1u l=33.2u b=0
XR1_7 r1_6 r1_7 vss rsil w=1u l=33.2u b=0
XR1_8 r1_7 r1_8 vss rsil w=1u l=33.2u b=0
XR1_9 r1_8 r1_9 vss rsil w=1u l=33.2u b=0
XR1_10 r1_9 vss vss rsil w=1u l=33.2u b=0

* second section, returns to the aux gate bias
* C2 is large against the aux gate load (about 0.18 pF), which would otherwise cut |H|.
XC2 a out cap_cmim w=30.5u l=30.5u               ; 1.4 pF

* second shunt to vb, ~2.2 kohm
* Nine segments put out and vb on opposite sides of the string.
XR2_1 out r2_1 vss rsil w=1u l=34u b=0
XR2_2 r2_1 r2_2 vss rsil w=1u l=34u b=0
XR2_3 r2_2 r2_3 vss rsil w=1u l=34u b=0
XR2_4 r2_3 r2_4 vss rsil w=1u l=34u b=0
XR2_5 r2_4 r2_5 vss rsil w=1u l=34u b=0
XR2_6 r2_5 r2_6 vss rsil w=1u l=34u b=0
XR2_7 r2_6 r2_7 vss rsil w=1u l=34u b=0
XR2_8 r2_7 r2_8 vss rsil w=1u l=34u b=0
XR2_9 r2_8 vb vss rsil w=1u l=34u b=0

.ends hpf
