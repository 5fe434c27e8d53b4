* ISARO LO generator, 3.2 GHz clock to four 25% phases at 800 MHz

.subckt lo_gen clk_in lo0 lo1 lo2 lo3 lo_mon vdd vss

* input buffer
XBUF1N clkb clk_in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XBUF1P clkb clk_in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
XBUF2N clk clkb vss vss sg13_lv_nmos w=18u l=0.13u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u   ; drives the twelve clock gates of both flip-flops
XBUF2P clk clkb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* two-stage Johnson counter, every state legal, so it cannot lock up

* flip-flop 1, samples q2 straight from f2o, output f1o = q1
XF1P1 f1m f2o vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XF1P2 f1a clk f1m vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; stage 1 charges in the low half clock, sized for ss
XF1N1 f1a f2o vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u   ; weak, so that new data reaches f1a only after f1b has evaluated
XF1P3 f1b clk vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u
XF1N2 f1b f1a f1n vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; fast discharge of f1b keeps the glitch on f1o small
XF1N3 f1n clk vss vss sg13_lv_nmos w=12.4u l=0.13u ng=2 ad=2.356p as=4.216p pd=13.16u ps=26.16u
XF1P4 f1o f1b vdd vdd sg13_lv_pmos w=12.4u l=0.13u ng=2 ad=2.356p as=4.216p pd=13.16u ps=26.16u
XF1N4 f1o clk f1k vss sg13_lv_nmos w=8.8u l=0.13u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u
XF1N5 f1k f1b vss vss sg13_lv_nmos w=8.8u l=0.13u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u

* keepers of flip-flop 1
* Each keeper is a small switch in series with a long device that limits it to about 1 uA,
* enough to hold f1a, f1b and f1o against leakage with the clock stopped, and too weak to
* move the counter's timing. f1b is held with the clock high, f1o with the clock low, and
* f1a low while f1b stays high. The f1a keeper has a clock switch of its own, because
* through f1n it would form a path from f1b to f1a with the clock low.
XF1KBP f1b f1o f1bp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1LBP f1bp vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1KBN f1b f1o f1bn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1LBN f1bn vdd f1n vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1KAN f1a f1b f1an vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1LAN f1an vdd f1al vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1CAN f1al clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1KOP f1o q1b f1op vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1LOP f1op vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1KON f1o q1b f1on vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF1LON f1on vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* flip-flop 2, samples q1b, output f2o = q2
XF2P1 f2m d2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XF2P2 f2a clk f2m vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XF2N1 f2a d2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XF2P3 f2b clk vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u
XF2N2 f2b f2a f2n vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XF2N3 f2n clk vss vss sg13_lv_nmos w=12.4u l=0.13u ng=2 ad=2.356p as=4.216p pd=13.16u ps=26.16u
XF2P4 f2o f2b vdd vdd sg13_lv_pmos w=12.4u l=0.13u ng=2 ad=2.356p as=4.216p pd=13.16u ps=26.16u
XF2N4 f2o clk f2k vss sg13_lv_nmos w=8.8u l=0.13u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u
XF2N5 f2k f2b vss vss sg13_lv_nmos w=8.8u l=0.13u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u

* keepers of flip-flop 2
XF2KBP f2b f2o f2bp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2LBP f2bp vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2KBN f2b f2o f2bn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2LBN f2bn vdd f2n vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2KAN f2a f2b f2an vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2LAN f2an vdd f2al vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2CAN f2al clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2KOP f2o q2b f2op vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2LOP f2op vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2KON f2o q2b f2on vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XF2LON f2on vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* state buffers
* The first inverter of each pair falls slowly, so that phases ended through one inverter
* (lo0, lo3) and through two (lo1, lo2) end at the same time after the clock.
XQ1BN q1b f1o vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XQ1BP q1b f1o vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XQ1N q1 q1b vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XQ1P q1 q1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XQ2BN q2b f2o vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XQ2BP q2b f2o vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XQ2N q2 q2b vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XQ2P q2 q2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* second flip-flop data
XQDN d2 f1o vss vss sg13_lv_nmos w=3.1u l=0.13u ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u   ; an inverter of its own, small, so that its slow edge keeps the hold margin
XQDP d2 f1o vdd vdd sg13_lv_pmos w=7.6u l=0.13u ng=2 ad=1.444p as=2.584p pd=8.36u ps=16.56u

* LO monitor, q1 buffered to the register
* Every state gets the same first inverter, so the decoders of all four phases see equal loads.
XMA1N monb q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMA1P monb q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB1N mdum1 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMB1P mdum1 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC1N mdum2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC1P mdum2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD1N mdum3 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD1P mdum3 q2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO2N lo_mon monb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMO2P lo_mon monb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* Each phase is released only once the driver input of the phase before it has gone high,
* so lo0 cannot rise before lo3 falls. The gap is one NAND delay and tracks the corner,
* which a skew between rising and falling edges would not do once decode paths differ.

* phase 0, state q1 q2b
XD0NA decb0 q1 d0s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD0NB d0s q2b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD0PA decb0 q1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD0PB decb0 q2b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE0N dec0 decb0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE0P dec0 decb0 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.7u ps=14.7u
XG0NA lob0 dec0 g0s vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG0NB g0s lob3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u   ; interlock with phase 3
XG0PA lob0 dec0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; wide, lob0 rising ends the phase
XG0PB lob0 lob3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; only holds lob0 high while phase 3 is on
XO0N lo0 lob0 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.4u ps=17.4u   ; about 95 fF of coupling cap, wire and drain
XO0P lo0 lob0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u   ; weaker than the nMOS, so rising edges trail falling ones

* phase 1, state q1 q2
XD1NA decb1 q1 d1s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD1NB d1s q2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD1PA decb1 q1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD1PB decb1 q2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE1N dec1 decb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE1P dec1 decb1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.7u ps=14.7u
XG1NA lob1 dec1 g1s vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG1NB g1s lob0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG1PA lob1 dec1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XG1PB lob1 lob0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XO1N lo1 lob1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.4u ps=17.4u
XO1P lo1 lob1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u

* phase 2, state q1b q2
XD2NA decb2 q1b d2s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD2NB d2s q2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD2PA decb2 q1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD2PB decb2 q2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE2N dec2 decb2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE2P dec2 decb2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.7u ps=14.7u
XG2NA lob2 dec2 g2s vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG2NB g2s lob1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG2PA lob2 dec2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XG2PB lob2 lob1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XO2N lo2 lob2 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.4u ps=17.4u
XO2P lo2 lob2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u

* phase 3, state q1b q2b
XD3NA decb3 q1b d3s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD3NB d3s q2b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD3PA decb3 q1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD3PB decb3 q2b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE3N dec3 decb3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE3P dec3 decb3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.7u ps=14.7u
XG3NA lob3 dec3 g3s vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG3NB g3s lob2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XG3PA lob3 dec3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XG3PB lob3 lob2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XO3N lo3 lob3 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.4u ps=17.4u
XO3P lo3 lob3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u

.ends lo_gen
