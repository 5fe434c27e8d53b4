ISARO noise bench: switches frozen in phase 0, an estimate
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/core.spice
.include ../spice/tia.spice

* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs
* with phase 0 frozen on. The RF side gives the noise factor up to the mixer,
*   F_rf = inoise(820 MHz)^2 / 4kT Rs,
* and the baseband side the noise current at the I input pair, referred to the port
* through the 25% mixer, whose fundamental moves 0.225 of the RF current into each of
* x0 and x2 (opposite signs). Source noise from both sidebands lands on I, so
*   F = F_rf + S_bb / (2 * 0.225^2 * 4kT Rs * |Y_t|^2),
* where Y_t is the RF current into the frozen switch over the source EMF.

vdd vdd 0 {vdd}

* RF port
vsrc src 0 dc 0 ac 1
rsrc src port 50
cblock port rf_in 470p

* blocks as in the receiver
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_mix ib_lnta vdd 0 lnta
xtiai x0 x2 y0 y2 ib_tiai vdd 0 tia
xtiaq x1 x3 y1 y3 ib_tiaq vdd 0 tia

* The core's own switches are held off (vsw low) and stay on as load. Phase 0 is
* frozen on through a second switch quad whose gates sit at the on level: vsw plus
* the coupling cap's charge during phase 0, 0.75 of a 0.9 coupling of vdd.
xcore rf_mix 0 0 0 0 x0 x1 x2 x3 y0 y1 y2 y3 0 ib_aux vdd 0 vdd 0 vdd vdd 0 core
vfreeze vsw_on vsw {0.68*vdd}
xfrozen rf_mix 0 0 0 0 x0f spare1 spare2 spare3 vsw_on 0 mixer
vsense x0f x0 0

* baseband test current into the I pair
iinj x2 x0 dc 0 ac 0

* next stage
c0 y0 0 1p
c1 y1 0 1p
c2 y2 0 1p
c3 y3 0 1p

.control
set num_threads=1
let boltzmann = 1.380649e-23

op
let kelvin = @rsrc[temp] + 273.15
let source_psd = 4 * boltzmann * kelvin * 50

* RF transfer into the frozen switch
ac lin 1 820meg 820meg
let yt = mag(i(vsense))
let yt_ms = yt * 1000
echo "yt_ms = $&yt_ms"

* RF side
noise v(rf_mix) vsrc lin 1 820meg 820meg
let f_rf = inoise_spectrum^2 / op1.source_psd

* baseband side
noise v(y0, y2) iinj lin 1 20meg 20meg
let s_bb = inoise_spectrum^2
let f_total = noise1.f_rf + s_bb / (2 * 0.225^2 * op1.source_psd * ac1.yt^2)
let nf_rf_db = 10 * log10(noise1.f_rf)
let nf_db = 10 * log10(f_total)
echo "nf_rf_db = $&nf_rf_db"
echo "nf_db = $&nf_db"
.endc
.end
