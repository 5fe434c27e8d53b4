* ISARO TIA pair: split-gate inverter amplifiers with common-mode control

.subckt tia xp xn yp yn ib vdd vss

* local mirror master, fed by the bias block
XMB ib ib vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   ; 50 uA, gm/ID 12

* amplifier p, xp to yp
XMNP yp xp vss vss sg13_lv_nmos w=27.5u l=0.25u ng=10 ad=5.22p as=6.05p pd=31.3u ps=37.4u         ; 0.58 mA at 21 uA/um, gm/ID 9.4
XMPP yp gpp vdd vdd sg13_lv_pmos w=176u l=0.25u ng=44 ad=33.4p as=34.6p pd=193u ps=201u      ; 11x mirror, gm/ID 12
XCPP xp gpp cap_cmim w=37u l=37u                ; 2 pF, large against the pMOS Cgd
XRPP ib gpp vss rhigh w=0.5u l=4.25u b=0        ; 14 kohm feed, 28 ns with the 2 pF for start-up
XRFP xp yp vss rsil w=1u l=59u b=5              ; 2.5 kohm
XCFP xp yp cap_cmim w=13.2u l=13.2u             ; 0.27 pF, RF CF corner 240 MHz

* amplifier n, xn to yn
XMNN yn xn vss vss sg13_lv_nmos w=27.5u l=0.25u ng=10 ad=5.22p as=6.05p pd=31.3u ps=37.4u
XMPN yn gpn vdd vdd sg13_lv_pmos w=176u l=0.25u ng=44 ad=33.4p as=34.6p pd=193u ps=201u
XCPN xn gpn cap_cmim w=37u l=37u
XRPN ib gpn vss rhigh w=0.5u l=4.25u b=0
XRFN xn yn vss rsil w=1u l=59u b=5
XCFN xn yn cap_cmim w=13.2u l=13.2u

* common-mode control, self-connected
* Each stage sits at the amplifier's nMOS current density, so its Vgs equals the output level.
XMNSP yp yp vss vss sg13_lv_nmos w=13.75u l=0.25u ng=5 ad=3.02p as=3.02p pd=18.7u ps=18.7u       ; 0.29 mA
XMPSP yp gsp vdd vdd sg13_lv_pmos w=88u l=0.25u ng=22 ad=16.7p as=17.9p pd=96.4u ps=105u      ; 5.5x mirror
XCSP yp gsp cap_cmim w=32u l=32u                ; 1.5 pF
XRSP ib gsp vss rhigh w=0.5u l=4.25u b=0
XMNSN yn yn vss vss sg13_lv_nmos w=13.75u l=0.25u ng=5 ad=3.02p as=3.02p pd=18.7u ps=18.7u
XMPSN yn gsn vdd vdd sg13_lv_pmos w=88u l=0.25u ng=22 ad=16.7p as=17.9p pd=96.4u ps=105u
XCSN yn gsn cap_cmim w=32u l=32u
XRSN ib gsn vss rhigh w=0.5u l=4.25u b=0

* common-mode control, cross-coupled
XMNCP yn yp vss vss sg13_lv_nmos w=13.75u l=0.25u ng=5 ad=3.02p as=3.02p pd=18.7u ps=18.7u
XMPCP yn gcp vdd vdd sg13_lv_pmos w=88u l=0.25u ng=22 ad=16.7p as=17.9p pd=96.4u ps=105u
XCCP yp gcp cap_cmim w=32u l=32u
XRCP ib gcp vss rhigh w=0.5u l=4.25u b=0
XMNCN yp yn vss vss sg13_lv_nmos w=13.75u l=0.25u ng=5 ad=3.02p as=3.02p pd=18.7u ps=18.7u
XMPCN yp gcn vdd vdd sg13_lv_pmos w=88u l=0.25u ng=22 ad=16.7p as=17.9p pd=96.4u ps=105u
XCCN yn gcn cap_cmim w=32u l=32u
XRCN ib gcn vss rhigh w=0.5u l=4.25u b=0

* common-mode control at the inputs
* The aux stages inject common-mode current into x. With x unloaded in common mode,
* the y-side control alone leaves Z_cm near 700 ohm, so small Nauta pairs load x too.
* Their pMOS share one gate, coupled from xp and xn alike, so it follows the input
* common mode only and the feed's noise reaches xp and xn equally.
XMNXSP xp xp vss vss sg13_lv_nmos w=9.5u l=0.25u ng=4 ad=1.62p as=2.43p pd=10.4u ps=15.7u
XMPXSP xp gx vdd vdd sg13_lv_pmos w=60u l=0.25u ng=12 ad=10.2p as=11.9p pd=62.7u ps=71.8u
XMNXSN xn xn vss vss sg13_lv_nmos w=9.5u l=0.25u ng=4 ad=1.62p as=2.43p pd=10.4u ps=15.7u
XMPXSN xn gx vdd vdd sg13_lv_pmos w=60u l=0.25u ng=12 ad=10.2p as=11.9p pd=62.7u ps=71.8u
XMNXCP xn xp vss vss sg13_lv_nmos w=9.5u l=0.25u ng=4 ad=1.62p as=2.43p pd=10.4u ps=15.7u
XMPXCP xn gx vdd vdd sg13_lv_pmos w=60u l=0.25u ng=12 ad=10.2p as=11.9p pd=62.7u ps=71.8u
XMNXCN xp xn vss vss sg13_lv_nmos w=9.5u l=0.25u ng=4 ad=1.62p as=2.43p pd=10.4u ps=15.7u
XMPXCN xp gx vdd vdd sg13_lv_pmos w=60u l=0.25u ng=12 ad=10.2p as=11.9p pd=62.7u ps=71.8u
XCXP xp gx cap_cmim w=18u l=18u
XCXN xn gx cap_cmim w=18u l=18u
XRX ib gx vss rhigh w=0.5u l=2u b=0             ; 6.8 kohm, about 10 ns with both caps and the pMOS Cgs

* wire estimates
Cw_xp xp vss 20f
Cw_xn xn vss 20f
Cw_yp yp vss 40f
Cw_yn yn vss 40f
Cw_ib ib vss 20f

.ends tia
