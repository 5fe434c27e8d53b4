* ISARO LNTA: split-gate inverter with resistive shunt feedback

.subckt lnta rf_in rf_mix ib vdd vss

* pMOS gate coupling
* The nMOS gate sits on rf_in itself. A series cap there is 105 ohm at 800 MHz
* in the 50 ohm path, so the application's DC block is placed off chip.
XCINP rf_in gp cap_cmim w=36u l=36u          ; 1.9 pF against about 0.3 pF of pMOS gate

* pMOS mirror
XMPB ib ib vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u   ; 1/100 of the main pMOS, 50 uA
XRBP ib gp vss rppd w=0.5u l=38u b=0          ; about 20 kohm feed, 4 MHz with XCINP

* main inverter, 5 mA
XMN out rf_in vss vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u   ; gm/ID 10, 25 uA/um, 50 mS
XMP out gp vdd vdd sg13_lv_pmos w=500u l=0.13u ng=100 ad=85p as=86.7p pd=534u ps=544.7u     ; gm/ID 10, 10 uA/um, 50 mS

* shunt feedback
* rsil so that Rin tracks the reference: Rin = (rsh + RL)/(1 + gm RL), 50 ohm at
* gm 100 mS and RL 50 ohm, gain 1 - rsh/Rs = -4 at match
XRSH rf_in out vss rsil w=4u l=35u b=3        ; about 250 ohm

* output coupling to the mixer
XCC out rf_mix cap_cmim w=82u l=82u           ; 10 pF, 20 ohm at 800 MHz

* wire estimates
Cw_in rf_in vss 30f
Cw_gp gp vss 15f
Cw_out out vss 40f
Cw_mix rf_mix vss 30f

.ends lnta
