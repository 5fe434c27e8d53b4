* ISARO high-pass: two-pole C-R-C-R ahead of one aux Gm stage

.subckt hpf in out vb c0 c1 vss

* first series cap, 4.2 pF at code 2
* Every cap has four times its former area, so the network runs at a quarter of its
* former impedance with the same corner and a quarter of the noise power.
XC1 in a cap_cmim w=14.5u l=58u                  ; 1.27 pF always in
XCU0 in s0 cap_cmim w=15.6u l=62.4u              ; 1.47 pF, code bit 0
XCU1 in s1 cap_cmim w=35u l=56.33u               ; 2.96 pF, code bit 1

* code switches
* The first shunt returns to vss, so these switches see 0 V and the full gate drive.
XSW0 s0 c0 a vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; ~150 ohm against 5.4 kohm at 80 MHz
XSW1 s1 c1 a vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u    ; ~76 ohm against 2.7 kohm

* bleeds hold an unselected code node near 0 V
XRB0 s0 vss vss rhigh w=0.5u l=16.4u b=3         ; ~200 kohm
XRB1 s1 vss vss rhigh w=0.5u l=16.4u b=3

* first shunt to vss, ~590 ohm
* The kit's rsil cell draws no bends, so each shunt is a string of straight segments joined
* in Metal1. The kit adds about 9 ohm a segment for its two ends.
XR1_1 a r1_1 vss rsil w=1u l=20.22u b=0
XR1_2 r1_1 r1_2 vss rsil w=1u l=20.22u b=0
XR1_3 r1_2 r1_3 vss rsil w=1u l=20.22u b=0
XR1_4 r1_3 vss vss rsil w=1u l=20.22u b=0

* second section, returns to the aux gate bias
XC2 a out cap_cmim w=35u l=106.31u               ; 5.6 pF, far above the aux gate load

* second shunt to vb, ~577 ohm, about 545 ohm with the aux feed in parallel
* An odd count puts out and vb on opposite sides of the string.
XR2_1 out r2_1 vss rsil w=1u l=26.7u b=0
XR2_2 r2_1 r2_2 vss rsil w=1u l=26.7u b=0
XR2_3 r2_2 vb vss rsil w=1u l=26.7u b=0

.ends hpf
