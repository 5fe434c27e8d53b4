* ISARO LNTA: split-gate inverter with resistive shunt feedback

.subckt lnta rf_in rf_mix ib vdd vss

* input coupling, one cap a gate
XCINN rf_in gn cap_cmim w=36u l=36u          ; 1.9 pF, well below 50 ohm at 800 MHz
XCINP rf_in gp cap_cmim w=36u l=36u          ; 1.9 pF

* pMOS mirror master, 100 uA from bias
XMPB ib ib vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1 ad=1.43p as=1.43p pd=9.08u ps=9.08u   ; 1/50 of the main pMOS
XRBP ib gp vss rsil w=0.5u l=178u b=7         ; ~20 kohm gate feed, 1.9 pF gives a 4 MHz corner

* main inverter, 5 mA
XMN out gn vss vss sg13_lv_nmos w=108u l=0.13u ng=36 ad=12.9p as=14.4p pd=146u ps=154u    ; gm/ID 8 at 46.7 uA/um
XMP out gp vdd vdd sg13_lv_pmos w=210u l=0.13u ng=70 ad=25.0p as=25.8p pd=282u ps=290u     ; ratio 50 to XMPB

* shunt feedback, sets Rin with the inverter gm
XRSH gn out vss rsil w=4u l=35u b=3           ; ~250 ohm

* output coupling to the mixer
XCC out rf_mix cap_cmim w=82u l=82u           ; 10 pF

* wire estimates
Cw_gn gn vss 15f
Cw_gp gp vss 15f
Cw_out out vss 40f
Cw_mix rf_mix vss 30f

.ends lnta
