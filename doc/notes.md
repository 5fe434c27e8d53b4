# Design notes

These notes keep each design failure met on the way, with its cause and fix, and the run times that plan CI. Every figure names the bench and corner that made it and says whether the core was schematic or extracted. Figures taken before a later change say so, and the current ones are in the README.

## LNTA

The first cut had a 1.9 pF cap between rf_in and the nMOS gate. At 800 MHz it is 105 Ω in series with the 50 Ω match, so the input came out at 88 Ω and −48° (S11 about −5.6 dB) and the output only 2.0 times the port voltage. rf_in now drives the nMOS gate directly and the application places the DC block (1 nF in every bench). Only the pMOS gate keeps its coupling cap, which drives a gate alone.

The inverter was then widened to gm/ID 10 on each side at 5 mA (nMOS 200 µm, pMOS 500 µm, about 100 mS together), so that Rin = (rsh + RL)/(1 + gm RL) lands near 50 Ω with the 250 Ω shunt. The pMOS gate feed moved from rsil to rppd, because its value need not track the high-pass. In the first whole-receiver run at tt, with the first TIA, the port saw 52 Ω (rx bench, S11 −31 dB at 820 MHz).

An earlier slip is kept here because it is easy to repeat. The shunt resistor was first written with a segment length of 141 µm and three bends, taken as the whole length, so it came out near 1 kΩ and Rin was 184 Ω. The kit's rsil length is per segment and the drawn length is (b + 1) l.

## Bias reference

- The gm·R product spread by about ±11% over the corners with the gm device in moderate inversion. A longer channel changed nothing, so the cause was the moving inversion level. In strong inversion at 6 µA/µm the spread is −10% at slow and +8% at fast (bias bench). Weak inversion broke the start-up, because the fixed sense device then saw too little current.
- The output mirrors gave 55 µA from a 2:1 ratio, because they sit at a higher Vds than the diode. They were narrowed from 8 to 7.25 µm for 49.4 µA.
- With the start-up kicker removed, the reference still left its zero state on the 1 ms ramp at every corner, because the zero-current state of this loop is unstable in ngspice (weak-inversion loop gain of 4). So the slow-ramp row shows that the reference reaches its operating point, not that the kicker is needed. The kicker does shorten the 100 ns-ramp settling at slow from 893 ns to 101 ns.
- At slow vsw clamps at 1.03 V, just under vdd, because the TIA level (0.59 V) plus a switch threshold would sit above the supply. The switch still reaches 15.8 Ω there (lo bench), since the gate is lifted above vdd by its coupling cap.

## TIA

- The x inputs went to 0.095 V on the first bench run. The bench's 300 Ω shunt standing for the mixer returned to ground at DC and pulled x down through RF. The real mixer gives x no DC path, so the bench shunt now returns through 1 µF.
- A pair drew 2.55 mA against 2.5 mA, because the output pMOS sit at a higher Vsd than their mirror diode. The mirror ratios went from 12 and 6 to 11 and 5.5.
- The amplifier gain came out lower than the devices' gm/gds. The pMOS Cgd couples the output into its own AC-coupled gate. Coupling caps of 2 pF on the amplifiers and 1.5 pF on the control inverters lifted the open-loop gain from 8 to 9.
- The open-loop gain of about 9 (5.5 with RF loading) is well short of the 20 the budget assumed. The control inverters must have 2 gm_c near gm to hold the common-mode transimpedance down, and their output conductance adds to the amplifier's in differential mode. The input impedance is then about 170 Ω and only about 57% of the mixer current enters the TIA. A variant that raises it to about 27 was tried in the project and withdrawn (TIA open-loop gain, below). A two-stage TIA with an open-loop gain of 31.7 to 35.3 and the aux Gm at about 28% of its former current met every row of the rx, loop, stab and tia_op benches, but it was withdrawn for its start-up and model agreement at fast (Two-stage TIA with a smaller aux Gm, below).

### Noise of the input-side control

The input-side Nauta pairs first had eight pMOS gates, each AC-coupled from its own input and fed through its own 14 kΩ rhigh from ib. Each feed's noise reached one x node alone, so it came out as differential noise. We now give the four pMOS one gate, gx, coupled from xp and from xn through equal 0.49 pF caps and fed through one 6.8 kΩ rhigh. The gate follows the input common mode only, so the pMOS still add their gm to the common-mode load, while in differential mode gx is an AC ground and the pairs cancel as before. The feed's noise current now enters xp and xn equally. The feed's RC with both caps and the pMOS Cgs is about 10 ns, below the 28 ns of the other gate feeds.

A first try put gx on a 2 pF cap to vdd, which made the pMOS plain current sources. The noise was the same, but the common-mode load at x lost the pMOS gm: zt_cm_max_ohm rose from 68.3 to 100.5 Ω and the common-mode aux loop gain from −8.6 to −4.1 dB at tt (tia_op and stab benches), so the coupling from x was put back. With 0.86 pF coupling caps the TIA pole fell to 147.8 MHz at tt, and 0.49 pF keeps it at 159.3 MHz.

The noise figures come from a scratch .noise deck outside the repository: one pair as in tia_op, each x fed through 300 Ω returned by 1 µF (x has no DC path, and the source is AC ground in differential mode), the outputs loaded as in tia_op, 50 µA into ib from a noiseless source. It prints the differential output noise at 20 MHz and each device's share.

| device group | before, tt | after, tt | before, slow | after, slow |
|---|---|---|---|---|
| input-side control feeds (rhigh) | 52.5% | 0.0% | 53.7% | 0.0% |
| input-side control MOS | 17.3% | 38.2% | 14.5% | 33.1% |
| amplifier pMOS feeds | 8.0% | 16.2% | 9.8% | 20.4% |
| output control feeds | 7.6% | 15.3% | 9.2% | 19.1% |
| 300 Ω source | 4.9% | 10.6% | 3.8% | 8.6% |
| output control MOS | 4.3% | 8.6% | 3.8% | 8.0% |
| amplifier MOS | 4.3% | 8.6% | 3.8% | 8.0% |
| RF | 1.2% | 2.5% | 1.3% | 2.8% |
| differential output noise | 43.6 nV/√Hz | 30.3 nV/√Hz | 36.4 nV/√Hz | 24.8 nV/√Hz |

The mirror diode and the shared feed give no differential noise. What is left of the input-side control is the channel noise of its own MOS, which no arrangement of the gates can move into common mode. The next largest share is in the per-side gate feeds of the amplifiers and the output control stages.

The benches with the change, run with `signoff sim signoff/isaro.toml BENCH --corner C --samples 0 --out DIR` (core extracted):

| figure | bench | before tt / slow / fast | after tt / slow / fast |
|---|---|---|---|
| vx_v | tia_op | 0.526 / 0.588 / 0.460 | 0.526 / 0.588 / 0.460 |
| zt_dm_ohm | tia_op | 1830 / 1355 / 2370 | 1922 / 1412 / 2515 |
| zt_cm_max_ohm (row at most 200) | tia_op | 68.3 / 64.7 / 72.3 | 74.3 / 70.8 / 78.4 |
| tia_pole_mhz | tia_op | 160.8 / 221.2 / 117.3 | 159.3 / 223.4 / 113.7 |
| a_ol | tia_op | 8.31 / 7.92 / 8.17 | 8.31 / 7.92 / 8.17 |
| aux_pm_deg (row at least 45) | stab | 69.1 / 76.3 / 66.5 | 64.5 / 72.8 / 63.4 |
| tia_pm_deg (row at least 45) | stab | 99.3 / 99.4 / 100.0 | 102.7 / 103.0 / 103.2 |
| cm_loop_gain_db | stab | −8.6 / −10.1 / −7.6 | −7.8 / −9.3 / −6.8 |
| aux_lo_stopped_pm_deg | stab | 36.7 / 43.7 / 34.4 | 35.4 / 41.2 / 32.7 |
| suppression_db (row at least 6) | loop | 10.09 / 6.87 / 12.04 | 10.32 / 7.08 / 12.25 |
| inband_change_db | loop | −0.55 / −1.01 / 2.70 | −0.57 / −1.06 / 2.79 |

The supply current is unchanged (tia_idd_ma 3.11 at tt). The aux loop loses about 4° at every corner, because gx is an AC ground in differential mode and each coupling cap loads its x node with 0.49 pF there. The rx bench at fast gives gain 24.62 dB, cancellation 13.15 dB, compression 0.04 dB, in-band loss 2.86 dB and 16.33 mA, against 24.23, 13.19, 0.05 and 2.95 dB before. The rx bench at tt and slow, startup and the noise bench were not run on this step.

## High-pass and aux Gm

- The first loop gain at 80 MHz was 1.1 (6.3 dB of suppression at tt), because the TIA's input swing is a fifth of its output. The aux stages went to 0.5 mA each (nMOS at gm/ID 12, pMOS at 8) and the high-pass to a lower impedance.
- |H(80 MHz)| stuck at 0.72, because the aux gates and coupling cap put about 0.2 pF on a 1 pF second capacitor. C2 is now 2 pF with R2 2.2 kΩ.
- The nMOS side of each stage carried 19 µA more than the pMOS side (29 mV between y and x), because the replica nMOS sits at Vds = vb while the stage sits at the TIA input level. The replica nMOS is 4% wider, which brings the shift to 3.4 mV.
- The four second shunts share vb, whose diode alone was about 3 kΩ, so vb has a 10 pF decap. Since the high-pass runs at a quarter of its impedance, the vb branch carries 200 µA (below).
- The stability bench cannot reach the amplifier loops from the subcircuit pins, because they close inside tia and lnta. benches/tian_probe.py writes probe-ready copies of those two subcircuits from the run's cells.spice, with the amplifier gate uses moved onto a new pin, and the bench sources that copy for its second pass.

### A quarter of the impedance

The noise bench put most of the baseband noise in the high-pass. A per-device .noise of the I output at 20 MHz (tt, schematic core, phase 0 frozen) gave 46.9% of the output noise power to R2, 14.9% to the aux pMOS gate feeds, 4.7% to R1 and about 6% to the aux devices. Both sections now run at a quarter of their impedance, and the aux gate coupling caps are four times larger.

| element | before | now |
|---|---|---|
| C1 at code 2 (XC1, XCU0, XCU1) | 0.31 + 0.74 pF | 1.27 + 2.96 pF (XCU0 1.47 pF) |
| R1 | 2368 Ω, ten segments | 591 Ω, four segments of 20.22 µm |
| C2 | 1.4 pF | 5.6 pF |
| R2 | 2181 Ω, nine segments | 577 Ω, three segments of 26.7 µm |
| aux gate cap XCP and feed XRF | 1 pF, 29.5 kΩ | 4 pF, 7.6 kΩ |
| vb branch (XPM, XND) | 25 µA | 200 µA |
| core | 262.6 × 248.2 µm, 65,180 µm² | 262.6 × 462.4 µm, 121,410 µm² |

Each cap has four times its former area and the code switches are unchanged, because at code 2 only XSW1 conducts and its 76 Ω is still a tenth of XCU1 at 80 MHz. The same breakdown on the new core gives R2 25.0%, the feeds 8.5%, R1 2.6% and the aux devices about 12% of an output noise power that fell by 3.4 dB. The TIA's input-side feeds now carry the largest share (about 36%).

Three choices were made on the way.

- The aux feed's noise current flows through the gate cap into the high-pass output and onto both aux gates. With the network at a quarter of its impedance that output is only about 0.4 kΩ, so a large cap with a short feed wins. We kept the gate's time constant at about 31 ns (7.6 kΩ into 4.1 pF, against 29.5 kΩ into 1.1 pF before), so start-up does not slow down. The 29.5 kΩ feed with 4 pF (116 ns) gave 0.07 dB less NF estimate, and 14.7 kΩ with 2 pF gave 0.2 dB more (noise bench, tt, schematic core).
- The 7.6 kΩ feed loads the high-pass output through the 4 pF cap, in parallel with R2. That cost 0.2 dB of suppression at slow (6.27 against 6.47 dB, loop bench, schematic core), so R2 is 8% longer than a quarter, 577 Ω, to about 545 Ω with the feed.
- vb is a virtual ground for the differential signal, because the currents of phase k and k + 2 cancel there, so neither the loop nor the noise depends on it (suppression 6.267 dB at slow with 5 and 30 pF, NF estimate within 0.001 dB). The aux_path bench drives one phase at a time, however, and sees vb in series with R2. With the 10 pF decap and the 25 µA diode (about 2 kΩ) its corner fell to 35.3 MHz at tt (schematic core). Worse, start-up has to charge vb with the decap, the four C2 and the four gate caps, about 48 pF, from the 25 µA mirror, which is about 1 µs to 0.5 V against 0.4 µs before. The vb mirror and diode are therefore eight times wider (200 µA, diode near 250 Ω), with the 10 pF decap kept. That charges vb at about 4 V/µs and puts the single-phase corner back at 43.5 MHz (schematic). A 30 pF decap with the old diode gave a similar corner but no help for start-up, and was drawn and then dropped.

Figures before (commit 9334090) and after, with the core extracted, from `signoff sim signoff/isaro.toml BENCH --corner C --samples 0` (aux_path from signoff/core.toml):

| figure | before tt / slow / fast | after tt / slow / fast |
|---|---|---|
| corner_mhz (aux_path, row 20 to 80) | 41.69 / 59.91 / 29.67 | 42.41 / 58.92 / 30.78 |
| suppression_db (loop, row at least 6) | 10.09 / 6.87 / 12.04 | 9.17 / 6.45 / 10.86 |
| loop_gain_80 (loop) | 2.31 / 1.45 / 3.02 | 1.96 / 1.28 / 2.51 |
| inband_change_db (loop) | −0.55 / −1.01 / 2.70 | −0.18 / −0.97 / 3.03 |
| zt_off_20_ohm (loop) | 922 / 748 / 1061 | 862 / 715 / 964 |
| aux_pm_deg (stab, row at least 45) | 69.1 / 76.3 / 66.5 | 73.6 / 83.0 / 69.4 |
| cm_loop_gain_db (stab) | −8.58 / −10.08 / −7.59 | −8.00 / −9.73 / −6.82 |
| aux_lo_stopped_pm_deg (stab) | 36.7 / 43.7 / 34.4 | 41.6 / 51.2 / 36.3 |
| nf_db (noise, an estimate) | 22.28 / 23.50 / – | 18.85 / 20.68 / – |

The mismatch row (loop, 20 samples at slow) gives 6.07 to 6.59 dB. The startup bench at slow settles at 340.8 ns against 452.7 ns before, with the aux pMOS gates still last (ib_aux holds its band from 289.9 ns and the LNTA's pMOS gate from 335.5 ns). It was not run at tt or fast. The NF estimate's referral is being rewritten, so these two columns compare the core only. The schematic core gives 43.46, 60.49 and 31.48 MHz for the corner and 18.41 dB NF at tt.

The heavier high-pass loads the TIA outputs, and the TIA's transimpedance at 20 MHz falls by 0.6 dB at tt and 0.9 dB at fast (zt_off_20_ohm above), so the receiver's gain falls by about as much. The rx bench at slow, the only corner run, gives 23.25 dB of gain against 23.58 dB before, 8.60 dB of cancellation against 8.71 dB, S11 of −17.7 and −19.6 dB, 0.05 dB of compression and 14.35 mA. The capacitor code still moves the corner in order (extracted, tt): 72.15, 50.92, 42.41 and 37.21 MHz for codes 0 to 3, against 62.56, 49.02, 41.70 and 36.93 before, and the loop bench's suppression rises with the code (5.24, 7.96, 9.17 and 9.81 dB at tt, 2.65, 5.10, 6.45 and 7.23 dB at slow). Code 0 moved most, because the fixed loading of the code nodes is now smaller against the larger caps.

With tests/cases/faults/aux_own_side.patch applied to a copy and `make extract` run there, the loop bench at tt gives 0.79 dB of suppression. `signoff run signoff/core.toml` ends in SIGNOFF PASS (drc, lvs, pex, hpf_corner, and the centroid_wrong_gate fault caught by lvs).

Failures met on the way:

- An odd count of rsil segments leaves the two free ends on opposite sides, and the Metal1 from R1's free end to the a line would then cross the body of the top segment. R1 has four segments, so both ends stay on the right, and R2 keeps an odd count because out and vb sit on opposite sides.
- With the mirror row eight times wider, DRC found a pSD notch (pSD.b, 0.5 µm between the mirror and its dummy header) and P+ active more than 20 µm from an n-well tie (LU.a). The header keeps the former 0.94 µm gap, and a second ntap closes the well at its right end.
- One stab run of this work was started from another checkout and simulated the former core (it printed exactly the figures of commit 9334090). It was discarded and run again; the table holds only runs whose cells.spice carries the new core.

## Drawn core

The core (switch quad, four high-pass networks, four aux stages and the aux bias with its vb decap) is drawn by layout/core.py from one script a part, with the kit's PCells and straight wires. The quad sits on top, with the eight switch halves in one row in the order 0 1 2 3 3 2 1 0 between two dummies, and rf_mix shared at every joint. Below it the four aux stages and their high-pass networks stand in columns, left to right 0, 2, 1, 3, with 2 and 3 mirrored, and the aux bias at the right end. The core is 263 × 462 µm. `signoff run signoff/core.toml` passes drc, lvs and pex, and the aux_path bench on the extracted core gives the high-pass corner below. The high-pass caps and the aux gate caps are rectangles as wide as their column allows, so the columns are tall, and the space under the vb decap is empty.

| corner | schematic | extracted |
|---|---|---|
| tt | 43.5 MHz | 42.4 MHz |
| slow | 60.5 MHz | 58.9 MHz |
| fast | 31.5 MHz | 30.8 MHz |

These are with the high-pass at a quarter of its impedance (above). Before that, with the halved aux feeds of the start-up fix, the corner was 43.2, 62.3 and 30.7 MHz on the schematic and 41.7, 59.9 and 29.7 MHz extracted. With the first feeds the extracted corner was 40.1, 57.9 and 28.3 MHz. The shorter feed alone lifted the corner by about 1.5 MHz.

What the drawing met on the way:

- The high-pass shunts were written with nine bends, which the kit's rsil cell cannot draw. Each is now a string of straight segments joined in Metal1 (R1 ten of 33.2 µm, R2 nine of 34 µm), 2368 Ω and 2181 Ω against 2366 Ω and 2181 Ω for the bent ones at tt. The kit adds about 9 Ω a segment for its ends, close to what the bends added.
- Large MIM plates of different nets 0.21 or 0.5 µm apart failed rule M5.f, which asks 0.6 µm between wide Metal5 shapes. Plates now keep 0.6 µm, and the high-pass columns 3 µm, because each high-pass's Metal5 runs to its cell edge.
- rsil segments side by side failed EXTB.b (0.31 µm between EXTBlock shapes). A pitch of 1.3 µm lets the blocks merge.
- The 10 pF vb decap as one 82 µm plate broke MIM.g (at most 5625 µm² a device). It is now four 2.5 pF units in parallel, in schematic and layout.
- A dummy with both strips on rf_mix was extracted by Magic with the whole rf_mix diffusion added again as its own junction (about 25 fF). The dummies' outer strips now go to vss, and their gates too.
- Magic leaves each rhigh body as a floating node of about 1.6 fF, which signoff ties down with a 1e15 Ω resistor. It is harmless.
- The via helper in layout/kit.py draws its metal as large as the box it is given, so a one-cut stack in a small box leaves Metal2 under its minimum area. The part scripts give it boxes of at least 0.4 to 0.6 µm.

Magic's netlist of the core holds every finger of a multi-finger MOS as a device of its own (726 against 91), and 1307 coupling capacitors between 246 nets, 824 of them under 0.1 fF. With it the lo bench ran in 2 min 27 s at tt against 33 s for the schematic, and the first rx transient at tt took 24 minutes, which would have put CI far past its time. Merging the fingers back (layout/reduce_extracted.py, run by make extract) brought the lo bench to 65 s, and returning the couplings under 0.1 fF to ground at both of their nets to 35 s, the schematic's time. The lo bench's gap and Ron moved by 0.02 ps and 0.03 Ω with the couplings grounded. The finger-by-finger netlist itself reads a different Ron in the lo bench (20.9 against 19.1 Ω merged) and a 36 mV lower switch gate peak, because the kit's model gives separate fingers more gate capacitance than one device with ng fingers. A DC operating point of one switch as eight separate fingers, two halves or one device gives the same 16.9 Ω. The receiver benches simulate the merged netlist, which is modelled the way the schematic is.

The receiver's figures with the core extracted (the CI run of commit 9fd43a9) against the same benches with the core's schematic (signoff sim --schematic on the same commit). The schematic carries no wire estimates in the core any more. At slow the schematic rx deck failed its aux-off operating point (see Receiver), so its cancellation and in-band loss are missing there; its other figures come from the two transients that ran.

| figure | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|
| cancel_db | 11.66 | 11.71 | 8.71 | | 13.19 | 13.25 |
| gain_db | 26.28 | 26.25 | 23.58 | 23.48 | 24.23 | 24.22 |
| s11_820_db | −27.5 | −27.2 | −18.0 | −18.0 | −16.9 | −16.9 |
| s11_880_db | −20.9 | −20.9 | −20.0 | −20.0 | −14.3 | −14.3 |
| compression_db | 0.10 | 0.11 | 0.13 | 0.06 | 0.05 | 0.04 |
| suppression_db (loop) | 10.09 | 10.11 | 6.87 | 6.85 | 12.03 | 12.07 |
| aux_pm_deg (stab) | 69.2 | 70.6 | 76.4 | 75.1 | 66.6 | 67.9 |
| aux_lo_stopped_pm_deg (stab) | 36.7 | 38.0 | 43.8 | 43.4 | 34.4 | 34.3 |
| gap_ps (lo) | 37.2 | 36.5 | 57.5 | 56.8 | 26.7 | 26.3 |
| ron_ohm (lo) | 19.1 | 20.1 | 24.5 | 26.9 | 21.4 | 22.5 |

The extraction moves every receiver figure by less than 0.15 dB and 1.5°. The lo bench reads Ron 1.0 to 2.4 Ω lower extracted.

Extraction is capacitance only. The x nets carry 55 to 57 fF of wiring each, rf_mix about 37 fF more than the schematic, and each switch gate about 18 fF against the 8 fF that the schematic estimated. A trial extraction of the quad alone with wire resistance (parasitics = "rc") added about 3.9 Ω to each switch (4.4 Ω on phase 3), 14 to 21% over the schematic's Ron at gate drives of 0.95 and 1.15 V. The signed-off netlist does not carry it, so the gain and noise figures are that much optimistic on Ron.

## LO generator

- The first interlock was taken from the lo outputs with small gates. The gap came out at 105 to 160 ps and lo1 peaked at 1.05 V, because a fan-out-of-4 inverter delay is about 80 ps here and a three-stage loop took most of the 312 ps phase. The interlock now closes one stage before the driver.
- The divider counted by five or six at slow. The second flip-flop's data went through two inverters (190 ps from clock to q2) and the first stage charged too slowly. Flip-flop 1 now samples f2o directly and flip-flop 2 takes its data from an inverter of its own.
- A hold failure at slow followed from skewing the q1b inverter while it also fed the second flip-flop's data. The dedicated data inverter fixed it.
- lo3 was squeezed to 118 to 143 ps at slow, because phases ending through one inverter and through two ended at different times. The first state inverter now falls slowly and the output loads are equal. The shortest phase at ss, 1.08 V, 85 °C is 192 ps.
- The phases are 75 to 84% of a full quarter period at tt, which costs some conversion gain against ideal 25% phases.

## Receiver

- The rx bench's first record was 3 × 10⁻¹³ s short of its 100 ns window, because ngspice's first stored point lies just after tstart. The record now starts at 49.9 ns.
- The operating point of the whole receiver failed at slow, while every block alone converged. The TSPC nodes of the divider have no DC solution of their own with the clock static, and gmin and source stepping both failed. The rx bench first set the Johnson counter's state with .nodeset on its two flip-flops and the four interlock nodes, with gmin at 1e-11. That held until the split-gate feeds were shortened, after which the aux-off run at slow failed again. The rx and startup benches now include benches/divider_state.spice, which sets every node of the divider, decoders and drivers to a rail (counter in state 11, phase 1 selected). The operating point then converges at every corner with the aux on and off. A keeper on the TSPC nodes would give the divider a DC solution of its own, which is the better fix once the divider is revised.
- A run of the rx bench at slow with the core's schematic in place of its extraction (signoff sim --schematic, on the final feeds) failed the operating point of its third transient, aux off, after gmin and source stepping. The same deck converges with the extracted core at every corner, and did with the first cut's schematic. With the aux off the stages' inner source nodes float between the off header and footer switches and the slices, so the solution there rests on leakage alone. Small keepers that tie those nodes to a rail while the stage is off would give them a DC level of their own. Such keepers were later drawn (Keepers in the aux stage, below).

## Settling of the rx record

The rx bench first recorded 50 to 150 ns. One 450 ns run of the same deck a corner (schematic core, before the core was drawn) shows how far each 50 ns window starting at a given time lies from the settled figure. The wanted tone's gain, alone and with the blocker and the aux on:

| window start | tt alone | tt aux on | slow alone | slow aux on | fast alone | fast aux on |
|---|---|---|---|---|---|---|
| 50 ns | 26.20 dB | 26.71 dB | 23.57 dB | 23.45 dB | 23.69 dB | 24.57 dB |
| 75 ns | 26.01 dB | 26.02 dB | 23.58 dB | 23.51 dB | 23.49 dB | 22.64 dB |
| 100 ns | 26.00 dB | 25.89 dB | 23.58 dB | 23.47 dB | 23.90 dB | 23.85 dB |
| 125 ns | 25.99 dB | 25.89 dB | 23.58 dB | 23.49 dB | 23.87 dB | 23.90 dB |
| 150 ns | 26.00 dB | 25.91 dB | 23.58 dB | 23.45 dB | 23.81 dB | 23.75 dB |
| 200 to 400 ns | 25.99 to 26.00 dB | 25.89 to 25.91 dB | 23.57 to 23.58 dB | 23.46 to 23.50 dB | 23.82 to 23.83 dB | 23.74 to 23.78 dB |

At fast a ring near 9 MHz decays with about 25 to 30 ns and is still 0.07 dB at 100 ns. The bench now settles for 150 ns, five time constants or more, and records the 50 ns from 150 to 200 ns, one period of the 20 MHz grid. The aux-on gain keeps a spread of about ±0.02 dB between windows once settled, from the blocker's products. The blocker itself reads within 0.003 dB in every window at every corner. With the aux off the output common mode still crept by about 6 mV over 350 ns at fast in that run, while the aux stages' inner nodes floated, which left the differential figures alone.

## Common-mode oscillation in the receiver

The first receiver run at tt showed 62 mV at 140 MHz on each pair's output common mode with the aux on, and 248 mV at 70 MHz at fast, while the stab bench had given the common-mode aux loop 180° of margin. The bench fed each x through 300 Ω to an AC ground, which is the mixer's differential source impedance. In common mode the switch quad returns all four x nodes to the one rf_mix node through a 10 pF cap, so x sees several hundred ohms while the LO runs and nothing while it is stopped. With x unloaded the y-side control inverters alone leave about 700 Ω of common-mode transimpedance, and the aux loop gain at its 0° crossing was +3.8 dB.

Two changes followed. The stab bench now probes every common-mode loop with x unloaded, and a loop whose T passes outside −1 on the negative real axis prints its margin as minus |T| in dB there, because the unity crossings alone had shown 75° of margin on the oscillating loop (aux_pm_deg −4.3 at tt). The TIA got a second set of Nauta pairs at its inputs, 0.2 mA each, which load x in common mode and cancel in differential mode. With them the common-mode loop gain was −8.3 dB at tt and −7.2 dB at fast (stab bench, with RF still 1.5 kΩ), and the fast rx run showed no tone above 10 mV on the common mode. The sign-off run of the final design prints −8.6 dB at tt and −7.6 dB at fast.

## Conversion gain, three attempts

The gain row asks for at least 22 dB at every corner. Each attempt below was run on the rx bench at the corners named.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | first cut, TIA RF 1.5 kΩ, common-mode control at the inputs added | 21.4 dB | 19.7 dB | 19.5 dB |
| 2 | TIA with about 1/8 of each output's current in the amplifiers and the rest in the control stages, RF 2.33 kΩ | 20.2 dB | 21.0 dB | 16.6 dB |
| 3 | attempt 1 with RF 2.5 kΩ and CF 0.27 pF, high-pass caps scaled by 0.7 | 26.0 dB | 23.7 dB | 23.5 dB |

The first cut's TIA has an open-loop gain of about 9, so its input impedance (about 170 Ω) takes a good share of the mixer current away from the TIA, and the raw gain with the aux off was only 19.2 dB at slow. The second attempt raised the TIA's own transimpedance by 4.6 dB, but its aux-on gain fell, because the aux loop gain at 20 MHz rose with RF and with the amplifier gain, and at fast the in-band loss reached 14.5 dB with the image rejection down to 11 dB. The third attempt kept the first TIA and raised RF, which lifts the raw gain by about 3 dB at every corner, and moved the high-pass corner up by 1/0.7 so that the extra loop gain does not reach 20 MHz. The loop bench shows the trade: with RF 2.5 kΩ alone the in-band change at fast was 7.2 dB, with the caps at 0.7 it is 3.9 dB, while the suppression at slow stays at 7.3 dB.

## Noise

### Referral through the running receiver

The noise bench first referred the frozen-phase baseband noise through Y_t, the RF current into a switch frozen on, with the 25% mixer's 0.225 per side. That switch sees the 820 MHz impedance of x0 (about 170 Ω, capacitive) and not the up-converted baseband impedance of the running mixer. The gain it implied was 22.6 dB at tt against the rx bench's 26.28 dB, and Y_t moved with things that cannot change the signal current (10.9 mS with the aux on, 14.2 mS off), so the figure was about 5 dB pessimistic and would have passed the row falsely with a stronger TIA.

The bench (isaro.noise, a command bench) now runs two decks side by side. benches/noise.sp keeps the frozen phase and gives F_rf at 820 MHz and S_bb, the noise current at the I input pair at 20 MHz (and each device's share, written for doc/tables/noise_devices.py). benches/noise_run.sp runs the receiver with the LO running twice: with the −60 dBm wanted tone, which gives G_emf, the I output per volt of source EMF, and with a 1 µA, 20 MHz tone into x0 and out of x2 through 100 kΩ, which gives Z_T, the running transimpedance. Then

    I_N = G_emf / Z_T,    F = F_rf + S_bb / (2 I_N² 4kT Rs),

where the 2 counts the source noise of both sidebands, which both land on I. The bench prints gain_db from its own running transient, port voltage to I + jQ as in the rx bench, beside gain_implied_db, the gain that the referral implies through the frozen pair's own transimpedance (I_N Z_T,frozen). The two differ by Z_T,frozen / Z_T,running, which shows how differently the frozen switch loads x. It stays an estimate: there is no periodic noise analysis, and the folding of RF noise at the LO harmonics is left out (at most about 0.45 in F).

Figures of the noise bench, extracted core, aux on (`signoff sim signoff/isaro.toml noise --corner C --samples 0`):

| design | corner | nf_db | nf_rf_db | S_bb (pA/√Hz) | I_N (mA/V) | Z_T running / frozen (Ω) | gain_db / gain_implied_db |
|---|---|---|---|---|---|---|---|
| before (commit cb47772) | tt | 17.40 | 2.94 | 40.8 | 4.36 | 2395 / 2664 | 26.27 / 27.37 |
| before | slow | 20.63 | 3.62 | 37.9 | 3.01 | 2248 / 2941 | 23.57 / 26.04 |
| quarter-impedance core and shared input-side gate (commit 15c9bbf) | tt | 12.81 | 2.91 | 24.0 | 4.49 | 2231 / 2553 | 25.95 / 27.28 |
| same | slow | 15.79 | 3.55 | 21.8 | 3.09 | 2248 / 3093 | 23.83 / 26.71 |
| same | fast | 11.06 | 2.43 | 26.3 | 5.63 | 1549 / 1593 | 23.68 / 24.08 |
| same circuit, aux off (commit 615244e, `--at aux=0`) | tt | 7.66 | 2.64 | 12.0 | 4.65 | 2270 / 3672 | 26.48 / 30.77 |
| same, aux off | slow | 10.45 | 3.25 | 11.4 | 3.22 | 1911 / 2747 | 22.65 / 25.93 |
| same, aux off | fast | 6.37 | 2.21 | 12.8 | 5.58 | 2645 / 4569 | 28.74 / 33.55 |
| two-stage TIA with ib_aux at 14 µA (commit b0dcd03, withdrawn) | tt | 9.38 | 2.76 | 16.0 | 4.76 | 4444 / 5375 | 32.08 / 33.91 |
| same | slow | 12.11 | 3.41 | 14.7 | 3.31 | – | – |

The CI run of commit 056bf04, with the running deck at reltol 1e-3, gives 12.80, 15.80 and 11.07 dB at tt, slow and fast for the committed circuit. The old referral gave 22.28 dB at tt and 23.50 dB at slow on the tree of commit 9334090. At slow the frozen pair's transimpedance is 31 to 38% above the running one, so the implied gain is about 2.5 to 2.9 dB high there. The frozen-phase S_bb hardly depends on how x is loaded (with a noiseless 300 Ω shunt in place of the frozen switch it moved from 1.67e-21 to 1.78e-21 A²/Hz at tt), so the running transimpedance is the one that refers it.

The running deck brings x0 and x2 out of a copy of the top level's wiring, so that the test current can reach them. Its operating point at slow failed at first, with gmin at 1e-11 as in the rx bench. A 0 V source in the port's path made it converge, and so did moving no element at all but raising gmin to 1e-10, which shows that the solution of the divider's dynamic nodes rests on gmin and the nodeset alone. The deck runs at gmin 1e-10, which converges at every corner. The static divider (review R29) is the real repair.

### Where the noise comes from

Share of the I output noise at 20 MHz, frozen phase, extracted core (doc/tables/noise_devices.py on the noise bench's run folders):

| group | before, tt | before, slow | now, tt | now, slow |
|---|---|---|---|---|
| high-pass R2 | 47.0% | 40.1% | 38.2% | 33.8% |
| TIA input-side control | 24.0% | 30.7% | 18.6% | 20.7% |
| aux pMOS gate feeds | 15.0% | 17.2% | 13.0% | 15.3% |
| aux devices | 6.4% | 6.6% | 18.8% | 20.3% |
| high-pass R1 | 4.7% | 2.2% | 4.0% | 1.9% |
| TIA amplifiers, RF, output control | 1.7% | 2.4% | 4.1% | 5.8% |
| LNTA | 0.9% | 0.6% | 2.6% | 1.9% |
| bias | 0.1% | 0.0% | 0.6% | 0.3% |
| total S_bb | 40.8 pA/√Hz | 37.9 pA/√Hz | 24.0 pA/√Hz | 21.8 pA/√Hz |

Before is commit 9334090 (tt from its frozen deck run by hand with the device summary, slow from the noise bench on a copy), now is commit 15c9bbf. The input-side control's share that is left is the channel noise of its MOS, since its feed now injects common mode only. The code switches, the mixer switches and the core's bias feeds give less than 0.1% each. The aux devices hold their absolute level, so their share grows as the rest falls.

### Attempts on the stretch row

| attempt | change | nf_db tt / slow |
|---|---|---|
| before | commit 9334090, referred through the running receiver | 17.40 / 20.63 |
| 1 | high-pass and aux gate coupling at a quarter of their impedance (High-pass and aux Gm) | 18.85 / 20.68 with the old referral, against 22.28 / 23.50 before; not run with the new one |
| 2 | attempt 1 and the TIA's input-side control on one shared gate (TIA) | 12.81 / 15.79 |
| 3 | attempt 2 and a two-stage TIA with the aux Gm at about half its gm (TIA, Two-stage TIA with a smaller aux Gm) | 9.38 / 12.11, withdrawn for start-up and model agreement at fast |

The floor is set by the aux path. With the aux off the estimate is 7.7 dB at tt, and the high-pass, the gate feeds and the aux devices still give about three quarters of S_bb with it on. Each of them reaches x through the aux gm, so a TIA with more gain, which lets the aux gm shrink for the same loop gain, is the lever that attempt 3 used (−3.4 dB at tt). It needs the aux stages' start-up feed to stop resting on ib_aux, which is a change of the drawn aux bias. At slow the referral current I_N is about 3.2 dB below tt, so 8 dB there also needs more LNTA transconductance at slow, with about 6.7 mA left under the supply row.

## In-band change

The stretch row asks that turning the aux on cost the wanted tone at most 1 dB. It misses at fast, where the wcs passives put the high-pass corner near 30 MHz, close to the 20 MHz offset, and the loop gain is highest.

What a two-pole RC section can do over the RC spread of the corners follows from its shape alone. A passive C-R-C-R has H(x) = x² / (1 − x² + j x / Q) with x = f / f0 and Q at most 0.5 (1/3 for two equal sections, since each loads the other). The corners move the RC product from 0.66 (slow) to 1.48 (fast) of typical. The cancellation at slow needs the loop gain L at 80 MHz with the corner at its highest, and the in-band change at fast is set by L at 20 MHz with the corner at its lowest. The ratio |H(20 MHz, fast)| / |H(80 MHz, slow)| is

| Q | nominal corner 41.7 MHz | best nominal corner in the 20 to 80 MHz band |
|---|---|---|
| 1/3 | 0.553 | 0.460 (corner at 80 MHz) |
| 0.4 | 0.550 | 0.433 |
| 0.5 | 0.544 | 0.397 |

So a sharper section buys almost nothing, and a higher corner helps only by giving up |H(80 MHz)| at slow, which the loop gain must then make up. The rest of the loop, gm times the baseband impedance, also rises from slow to fast by about 1.2 (loop bench, loop_gain_80 over the fitted |H|). With |L(80 MHz)| of about 1.3 at slow, which the 8 dB of cancellation there needs, |L(20 MHz)| at fast is at least 0.55 × 1.2 × 1.3, about 0.86. At the +100° or so that the high-pass adds at 20 MHz, |1 + L| is then 1.1 to 2.5 dB depending on the loop's other phases, and the receiver's loss at fast has stayed near 3 dB. Meeting 1 dB at fast while keeping 8 dB of cancellation at slow would need a steeper filter than two passive poles (a third pole, or an active section with Q above 0.5), or a corner that tracks the RC spread, which the default code with no trim does not allow.

Attempts on this row, each with its figures (in-band change of the loop bench and in-band loss of the rx bench at fast):

| attempt | change | loop inband_change_db at fast | rx inband_loss_db at fast | binding cost |
|---|---|---|---|---|
| 1 | TIA input-side control on one shared gate (TIA, above) | 2.79 (from 2.70) | 2.86 (from 2.95) | none |
| 2 | high-pass at a quarter of its impedance (High-pass and aux Gm, above) | 3.03 | 3.96 | gain at fast 23.7 dB |
| 3 | high-pass caps × 0.85, corner up by 1/0.85, on a copy (schematic core, loop bench) | 1.69 (from 3.09) | not run | suppression at slow 5.83 dB (from 6.67), below the 6 dB row |
| 4 | two-stage TIA with ib_aux at 14 µA (TIA, Two-stage TIA with a smaller aux Gm) | 4.12 | 3.28 | withdrawn for start-up and model agreement at fast |

Attempt 3 shows the trade directly: moving the corner up far enough to bring the in-band change near 1 dB at fast costs the binding suppression row at slow.

## Start-up

The startup bench gave 700 ns at fast against the 500 ns limit, while tt and slow settled in 420 and 473 ns. Each pair's output common mode was the last node in its band. Its level depends on the pMOS currents of every split-gate stage, and those gates were fed through 50 kΩ into 2 pF in the TIA and 200 kΩ into 1 pF in the aux stages, which are 100 and 200 ns at tt and half as much again with the wcs passives. The TIA feeds are now 25 kΩ and the aux feeds 50 kΩ. The coupling corners move to about 3 MHz, still well below the 20 MHz offset, and the loop and stab benches moved by less than 0.4 dB and 3°.

The startup bench then banded only the mirror diodes, vsw, rf_in and the output common modes, against their operating-point levels, and took the last band crossing, which passed a node that left its band again. It now bands every split gate as well (the LNTA's pMOS gate, the four aux pMOS gates and the ten gates of each TIA pair), each node on its mean over one LO period against its mean over the last period of the record, and a node whose mean still drifts by half its band over the last 200 ns never settles. The port's DC block is 470 pF, the largest of the range that the README gives. With the feeds of the first cut and the core's schematic, tt settled at 487 ns, and the last node was an aux pMOS gate. The TIA feeds (25 kΩ into 2 pF) and the aux feeds (58 kΩ into 1 pF) were then halved in length to 14 and 29 kΩ. A schematic trial at fast with both halved settled at 390 ns, with the TIA amplifiers' pMOS gates last. On the extracted core the bench gives 396, 453 and 390 ns at tt, slow and fast. The aux pMOS gates are last at tt and slow, the TIA amplifiers' at fast. The coupling corners move to about 5 to 6 MHz, which cost about 0.3 dB of suppression at tt and slow in the loop bench (10.1 and 6.9 dB) and 0.3 dB of NF estimate.

## Crossings

`make crossings` runs the lo, loop, stab, bias and tia_op benches at ss, 1.08 V, 85 °C, at ff, 1.08 V, 85 °C and at ff, 1.32 V, −20 °C (the kit's passives stay at the slow and fast corners' bcs and wcs). In its last run, on the final feeds with the core extracted, every bench ran, every row of these benches was met, and no block stopped working. The figures that matter most:

| crossing | gap_ps | ron_ohm | suppression_db | loop_gain_80 | aux_pm_deg | cm_loop_gain_db | iref_ua |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 °C | 54.9 | 28.9 | 8.1 | 1.66 | 83.0 | −9.8 | 51.5 |
| ff, 1.08 V, 85 °C | 38.2 | 24.8 | 10.8 | 2.50 | 73.7 | −8.1 | 41.4 |
| ff, 1.32 V, −20 °C | 26.1 | 16.6 | 11.9 | 3.02 | 59.9 | −7.7 | 49.6 |

The reference current drops to 41 µA at ff, 1.08 V, 85 °C, still inside the 40 to 60 µA of the slow-ramp row.

The passives against the transistors have corners of their own in benches/crossings.toml, which `make crossings` runs for the loop and stab benches, with the bias block in both and the core extracted (signoff sim on the final feeds):

| crossing | suppression_db | loop_gain_80 | inband_change_db | aux_pm_deg | tia_pm_deg | lnta_pm_deg | aux_lo_stopped_pm_deg |
|---|---|---|---|---|---|---|---|
| ss, wcs, 1.08 V, 85 °C | 9.8 | 2.11 | 1.62 | 81.3 | 100.8 | 147.0 | 38.8 |
| ff, bcs, 1.32 V, −20 °C | 8.9 | 2.10 | −1.54 | 61.2 | 98.6 | 155.2 | 36.8 |

No block stops working there, and every binding figure of the two benches holds. The margin with the LO stopped stays below 45° there too.

## Benches after the review of the first cut

- The loop and stab benches fed the bias pins from ideal 50 µA sources. They now instantiate the bias block, with the LNTA as the load of its LNTA output, so the mismatch samples draw the reference and its mirrors too. On the schematic core the loop bench's worst mismatch sample at slow moved from 6.62 to 6.70 dB (sample 11 of 20), and the aux margin at tt from 70.1 to 68.6°.
- The lo bench set vsw and the channel level from lines fitted on vdd. It now runs the bias block, the LNTA, the core and both TIAs, so the levels are the circuit's own: vsw 0.946, 1.025 and 0.759 V and the TIA input 0.530, 0.596 and 0.462 V at tt, slow and fast (schematic core). Ron is read from a DC current fed into rf_mix through 4.7 kΩ, since the TIA's input is no known resistor. It reads 20.8, 26.9 and 22.6 Ω, against the 15.8 Ω that the fitted levels gave at slow. The first try fed the current with the LNTA still on rf_mix, whose 10 pF coupling cap carried LO-rate current at mid-phase and gave 25.9 Ω at tt. The LNTA now loads its own output as in the stab bench.
- The stab bench's second pass is one loop over five cases. ngspice makes a new plot with every ac, so a vector counter defined before it vanishes. The counters are shell variables. A first try also wrote `>` in a let, which the control language reads as an output redirection. The signs of the cases are a list instead.
- The first startup run on the extracted core failed on the aux gates. signoff renames a probe of an inner net to the extracted netlist's flat name (xcore.xmix.g0 becomes xcore.xmix_g0) only where the core is instantiated in the deck itself, and the startup bench reaches the core through isaro_rx. The bench now names those four gates as the extracted netlist does (xrx.xcore.xaux0_gp), so it runs only with the core extracted, as the sign-off runs it.
- With the LO stopped the switch quad leaves x unloaded in differential mode too, and the aux loop's differential margin falls to 37.7, 43.5 and 32.8° at tt, slow and fast (stab bench aux_lo_stopped_pm_deg, schematic core), and 36.9 and 37.1° at the passives crossings. No change to the circuit was tried. The aux path is to be enabled only while the LO runs, which the configuration register will sequence, and signoff/pending lists it until then.

## Capacitor code at slow

`make capcodes` runs the loop bench at slow at every capacitor code. In its run, before the split-gate feeds were shortened, the suppression rises with the code (2.9, 5.5, 7.3 and 8.3 dB for codes 0 to 3), so the code switches conduct at slow with their channel at 0 V. The steps are larger than the 20% a code step that ISARO architecture (Ports) gives, at the low codes, because code 0 leaves only the 0.31 pF fixed cap (the first series cap goes 0.31, 0.68, 1.05 and 1.42 pF).

## Benches

- The noise bench first indexed its single-point results as vectors and named a third noise plot that ngspice never makes (a one-point .noise leaves only its spectrum plot). It now reads the scalars of noise1 and noise2.
- The probe writer for the stab bench picked each amplifier's input as the nMOS gate that is no drain net. Once the TIA had control inverters at its inputs, x became a drain net and no input was found. It now leaves out gates on the named outputs instead.
- The loop bench's aux-on sweep first set aux_en with `{vdd}` in an alter, which ngspice does not evaluate, so both datasheet curves were the aux-off one. It now reads the supply's DC value first.
- The noise bench's frozen deck failed on its first run as a command bench with "unknown subckt: mixer". A plain deck gets the core's sub-blocks inlined by signoff, but a command bench's deck includes only the cells' netlist, where the core is the flat extracted one. The deck now includes spice/mixer.spice for its second switch quad.
- After the TIA's input-side pMOS moved onto one shared gate, the startup bench stopped with "RHS v(xrx.xtiai.gxsp) invalid", because it still banded the eight gates that no longer exist. It now bands gx on each pair, and its loop runs over the 27 nodes of its list. The count in the loop is written by hand and must follow the list.

## Configuration register

rtl/isaro_ctrl.sv went through the kit's stock OpenROAD flow (flow/run.sh, ihp-sg13g2, CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.1, 5% derate early and late) to a routed block of 20 flip-flops, 25 logic cells, 6 clock buffers and 9 buffers from port and timing repair, in a die of 13,635 µm² at 20% utilisation. Each corner was then timed in its own openroad session with only its own Liberty loaded, from 6_final.odb, 6_final.sdc and 6_final.spef, with every driver annotated.

| corner | setup slack | hold slack |
|---|---|---|
| slow (1.08 V, 125 °C) | 0.768 ns | 0.274 ns |
| fast (1.32 V, −40 °C) | 1.055 ns | 0.116 ns |

Detailed routing left no violation (5_route_drc.rpt empty, drc_errors 0 in the route metrics). Both worst paths are in the LO detect chain at 800 MHz, flop to flop. The serial port keeps more than 5 ns of setup and recovery slack at 50 MHz. The flow's own final report gave the same worst slack (0.768 and 0.116 ns). Four runs of flow/run.sh took 61 to 82 s of wall time each on two cores, nearly all of it ORFS.

The Icarus reset test (benches/ctrl_reset.sh) prints reset_unknowns = 0 and reset_default_errors = 0. With the planted aux_en reset fault applied to a copy, it prints reset_unknowns = 0 and reset_default_errors = 2, because aux_en then stays 0 after the eighth LO cycle. Catching that fault is the job of the functional bench, which checks the default code after reset.

One failure was met on the way. A first testbench that wrote the frames set rst_n to 0 at time 0, and every flip-flop stayed x, because Icarus saw no falling edge on rst_n. The bit count, whose clear is rst_n and cs_n combined, then stayed x until cs_n first rose, so the first frame wrote nothing. In hardware the clear acts on the level, so this is a simulation artefact only. The reset test leaves the inputs x at time 0 and drives them at 1 ns, so that every flip-flop sees the reset edge, and a bench that writes frames must do the same.

Note that the floorplan step warns of one input without an input delay (rst_n) and five unconstrained endpoints (the static outputs). Both come from the false paths in the SDC and are expected.

## Model

The model bench (isaro.model_bench, one command bench over bias, lnta, lo_gen, core and tia) runs five block decks in benches/model through the sign-off header and netlist, the core extracted, and fits the model's parameters from them. The LNTA is its two-port admittance at 800 MHz and its output impedance at the odd harmonics. The switch quad is the Fourier series of one switch's conductance over the LO period, measured with the LO generator driving the quad and rf_mix held 10 mV above x (less a run with no step, which removes the charge that the gate edges inject). The model solves the harmonic transfer of rf_mix (n = −7 to 9) and of the TIA inputs (m = −4 to 4) once at start-up and steps only the baseband.

The baseband reads like the circuit:

- Each TIA pair is its differential two-port, Y(s) = G + sC + L/(1 + sτ) + L2/(1 + sτ2), every term a real 2 × 2 matrix. The tia deck drives a differential current into the inputs and then into the outputs, and the bench removes its own 300 Ω shunt from the input. For given lags the fit is linear, so they are found on a grid and refined. The second lag is kept only when one lag leaves more than 0.1% and the second more than halves that. In today's TIA the lags are the output-side control gates (1.5 pF, 17.3 ns at tt) and the amplifier's pMOS gates (2 pF and 14 kΩ, 33.8 ns at tt), and L2_yx = −5.8 mS is the pMOS half of gm, which is gone below a few MHz. A two-stage amplifier with one internal node has the one-lag form, with τ its first stage's pole. One whose preamplifier drives the AC-coupled pMOS gates needs both lags (tests/test_model_bench.py has an example of each).
- The forward conductances of the TIA two-port into Y (G_yx and both lagged terms) are divided by 1 + tia_sat Y², with Y the pair's differential half at the output. That is the output stage losing gm at a large swing, which compresses the blocker with the aux off (see Compression of the TIA below).
- Each high-pass network is C1 behind the code switch's Rs, R1, C2 and R2 with the nMOS gate (Cg) and the aux pMOS gate behind its coupling cap (Cc, feed Rp, gate Cp). They are fitted by Levenberg-Marquardt on the logarithms of the nine elements, from the gate voltage, the pMOS gate voltage and the input current from 5 to 300 MHz. The aux stage is gmn from the gate and gmp from the pMOS gate.
- At x the aux stage has its output conductance and its gate-drain capacitances (Cgdn, Cgdp), through which x moves the gates. That feedback is why the measured conductance at x rises from 0.41 mS at 20 MHz to 0.52 mS at 80 MHz, which the old fit averaged, while the stage's own conductance is flat (0.35 mS at tt).

### In-band gain against the transistors

At tt the old model gave 25.19 dB at 20 MHz with the aux on and lost 1.35 dB when the aux was turned on. With the wanted tone alone the transistors give 26.28 dB (the rx bench's gain_db at tt, not run here) and 26.52 dB with the aux off (the diagnostic transient below), so they lose 0.24 dB. The model's aux-off gain (26.53 dB) was right, so the error sat in the aux path. A frequency-domain copy of the model's equations (a diagnostic in /tmp, not kept) reproduced its 25.19 dB and 1.35 dB exactly and took one measured block at a time:

| change at tt | gain aux on (dB) | in-band loss (dB) |
|---|---|---|
| old model | 25.19 | 1.35 |
| aux transadmittance y to x measured single-ended | 25.00 | 1.53 |
| the same measured with the output pair in antiphase | 26.25 | 0.28 |
| old lumped network refitted to the antiphase run | 24.95 | 1.59 |
| new network and split-gate aux stage | 26.10 | 0.44 |
| and the measured admittance at x | 26.20 | 0.34 |
| and the TIA two-port | 26.30 | 0.25 |
| transistors, wanted tone alone (rx bench and one aux-off transient) | 26.28 | 0.24 |

Two faults in the fit made the error. The core deck drove each TIA output alone. The four second shunts meet at vb, whose 10 pF decoupling is 800 Ω at 20 MHz, so a single-ended drive swung vb by 1.9% of y and the fit folded that impedance into R2. In the receiver the opposite phases cancel at vb. At 20 MHz the gate then read 0.0814 at 113.5° single-ended and 0.0789 at 124.6° in antiphase. The gain at 20 MHz falls by about 0.5 dB a MHz with the aux on (the aux-on curve peaks near 13 MHz), so the 11° that the aux path's transadmittance moved by cost 1.25 dB there. The second fault was the lumped network itself, which had no place for the aux pMOS gate behind its 1 pF and 29 kΩ. With it, the fitted elements at the capacitor code with both caps on are the drawn ones (R1 2.39 kΩ against 2.41, C2 1.40 pF, R2 2.16 kΩ against 2.22, Cc 1.01 pF, Rp 29.5 kΩ), and the fitted C1 by code is 0.34, 0.72, 1.11 and 1.48 pF against 0.50, 0.78, 1.17 and 1.49 pF before. The other codes carry the unselected caps and their 200 kΩ bleeds, which the network leaves out, so only C1 and Cy are refitted there (12.6% residual, mostly the input current; the gate is within 2.3% and 1.4° at every code).

The bench now drives each output pair in antiphase and prints the gain and the in-band loss beside the transistors'. On the transistors both come from the wanted tone in the two blocker transients: gain_transistors_db is the wanted gain with the aux on, and inband_loss_transistors_db is the aux-off gain less the aux-on gain, both with the −25 dBm blocker present. The model's are the same figures from its blocker bench, where the blocker changes nothing because the model is linear.

| corner | figure | before | after | transistors |
|---|---|---|---|---|
| tt | gain aux on (dB) | 25.19 | 26.39 | 26.19 |
| tt | in-band loss (dB) | 1.35 | 0.19 | −0.41 |
| tt | improvement, agreement_db | 11.79, 0.13 | 11.99, 0.33 | 11.66 |
| slow | gain aux on (dB) | 22.83 | 23.52 | 23.44 |
| slow | in-band loss (dB) | −0.63 | −1.25 | −1.15 |
| slow | improvement, agreement_db | 8.50, 0.21 | 8.68, 0.02 | 8.71 |
| fast | gain aux on (dB) | 23.54 | 24.47 | 24.20 |
| fast | in-band loss (dB) | 5.71 | 4.81 | 2.94 |
| fast | improvement, agreement_db | 13.89, 0.69 | 14.09, 0.89 | 13.20 |

Every figure comes from `signoff sim signoff/isaro.toml model --corner C --samples 0 --out DIR`, the core extracted. The before column ran on a copy of commit 9334090, the after column on the commit that brings in the two-port and the split-gate stages. The old bench printed no gain, so the before gains come from its model.log and the transistors' gains from the raw files of the same runs.

The gain now agrees within 0.28 dB at every corner. The printed in-band loss agrees within 0.1 dB at slow only. At tt and fast the transistors' figure carries the blocker's compression of the wanted tone with the aux off, which a linear model cannot follow. One aux-off transient of the model bench's own deck at each corner with the blocker removed (diagnostic decks in /tmp, not kept) gave the wanted gain alone:

| corner | transistors, aux off with blocker (dB) | transistors, aux off alone (dB) | model, aux off (dB) | transistors' loss alone (dB) | model's loss (dB) |
|---|---|---|---|---|---|
| tt | 25.77 | 26.52 | 26.58 | 0.33 | 0.19 |
| slow | 22.29 | 22.58 | 22.27 | −0.87 | −1.25 |
| fast | 27.13 | 28.96 | 29.28 | 4.76 | 4.81 |

The transistors' loss alone takes the aux-on gain of the blocker run, which the blocker compresses by about 0.1 dB. So the model follows the transistors' in-band change within 0.14, 0.38 and 0.05 dB at tt, slow and fast, while the bench's in-band difference (0.61, −0.10 and 1.87 dB) is mostly the aux-off compression of 0.75, 0.29 and 1.83 dB. The printed figure misses the 0.5 dB aim at tt and fast for that reason, and its best values are those of the after column. Meeting it would take either a wanted-alone aux-off transient in the bench or a compression term in the model's TIA fitted from a large-signal block deck. Neither was tried.

The block decks took 9 s at tt against 3 s before (the antiphase and output-drive runs), and the bench is still timed by its two transients.

The blocker improvement moved by 0.1 to 0.2 dB with the new fits, and agreement_db stays within the specification's 1.5 dB at every corner (0.33, 0.02 and 0.89 dB). The larger gap at fast is most likely of the same kind, the transistors' aux-off blocker being compressed too, but no blocker-alone run checked it.

The curve was checked once more at 10 MHz, near the aux-on peak, with the model bench's tt decks moved to a wanted tone alone at 810 MHz and a 100 ns record (diagnostic, not kept):

| 10 MHz at tt | aux on (dB) | aux off (dB) |
|---|---|---|
| transistors | 27.84 | 26.73 |
| model, new parameters | 27.85 | 26.65 |
| model, former parameters | 27.39 | 26.64 |

Below 10 MHz the new curve falls towards 1 MHz with the aux off as well (25.6 dB at 1 MHz against 26.7 dB before), because the TIA's pMOS gm is lost below its gate coupling's corner. No transistor run checks the curve there. The curve in doc/plots/gain_vs_offset.png was then redrawn from the tt parameters above (`model/build.sh sweep` and doc/plots/gain_vs_offset.py, as `make model-sweep` runs them).

### The quarter-impedance core

On the core with the high-pass at a quarter of its impedance and the TIA with the shared gx gate, the model bench stopped with "Singular matrix" at every corner. The high-pass fit of the antiphase run went singular. The input current at the top of the band now falls below C1 (1 − a), because the code switch (76 Ω) sits in series with a 2.96 pF cap, 225 ps against 56 ps before. The old network could follow that only with a negative Cy (−0.21 pF when Cy was let go negative in a diagnostic fit at tt). On its logarithm Cy went towards zero, its Jacobian column vanished, and the Marquardt damping, which is scaled by the diagonal of JᵀJ, left a singular matrix.

So Cy is gone and Rs is in series with C1, fitted per capacitor code beside C1. The damped step is now solved as least squares, so an element that stops mattering gets no step. Rs is held at 10 Ω or more. The always-on cap at code 0 has no switch, and the fit there drives Rs to zero, which would also put the model's fastest mode (Rs with C1 in series with the gate side) below its 0.5 ps step. At 10 Ω it is 2.7 ps, and Rs changes the current by less than 2.5% in the band.

The linear start had to change too. With Cc at 4 pF, twelve times Cg, and the feed's corner at 5 MHz, Cc loads the gate above the corner like Cc Cp/(Cc + Cp). It cannot be told from Cg in a linear fit (a Cc column there came out at −230 pF), and the old start of half each put Cc at 0.25 pF and Rp at 120 kΩ. The start now keeps the lumped gate capacitance, splits it so that Cc in series with Cp carries half, and takes Rs from the gate's node equation, where C2 Rs is linear. From a start without Rs the fit at fast stopped at a false minimum (5.4% residual, Cp at zero).

Fits of the antiphase high-pass runs. The first row is phase 2 alone with the old network less Cy, on the tt data of the failed run. The others are the bench's own, the mean over the four phases with the largest residual:

| corner | network | residual | C1 (pF) | R1 (Ω) | C2 (pF) | R2 (Ω) | Cg (pF) | Cc (pF) | Rp (kΩ) | Cp (pF) | Rs (Ω) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no Cy, no Rs | 1.97% | 4.37 | 635 | 5.06 | 584 | 0.34 | 5.16 | 5.92 | 0.26 | |
| tt | Rs | 0.61% | 4.33 | 612 | 5.55 | 547 | 0.31 | 3.84 | 7.97 | 0.146 | 24.3 |
| slow | Rs | 0.86% | 3.90 | 460 | 4.97 | 402 | 0.32 | 3.45 | 6.79 | 0.143 | 30.0 |
| fast | Rs | 0.48% | 4.77 | 816 | 6.10 | 732 | 0.31 | 4.23 | 8.60 | 0.148 | 24.1 |

The drawn elements are 4.23 pF, 590 Ω, 5.6 pF, 577 Ω, 4 pF and 7.6 kΩ. The other codes fit within 5.3% at tt (6.3% at slow, 4.9% at fast), with Rs at 10, 28, 24 and 20 Ω for codes 0 to 3 at tt.

The shared gx gate no longer moves in differential mode, so the input-side control has no lag there (L_xx fell from −0.26 to −0.05 mS). One lag still fitted at tt, with a 0.51% residual. The second lag takes it to 0.083%.

The two-stage TIA with a crossed preamplifier driving the pMOS gates through 2 pF was run at tt in a scratch copy of the tt netlist, its tia cell swapped for the two-stage one (the version without the shared gx gate), through the bench's own tia deck. One lag left 19.1%, because the preamplifier's pole (6.7 ns) and the gate coupling (40 ns) give the pMOS half a band-pass. Two lags fit it to 0.44%, with L_yx at +65.7 and −67.5 mS. A lower ib_aux was not run. It moves only gmn and gmp, whose fit is linear and separate from the network's, so no change of form is expected. The gate feed returns to the ib_aux diode, which rises in impedance, but in antiphase the four feeds cancel there.

| corner | figure | before | after | transistors |
|---|---|---|---|---|
| tt | agreement_db | failed | 0.26 | |
| tt | improvement (dB) | failed | 11.44 | 11.18 |
| tt | gain aux on (dB) | failed | 25.90 | 25.87 |
| tt | in-band loss (dB) | failed | 0.68 | 0.11 |
| tt | tia_fit_residual, hpf_fit_residual | failed | 0.083%, 0.61% | |
| slow | agreement_db | failed | 0.003 | |
| slow | improvement (dB) | failed | 8.70 | 8.70 |
| slow | gain aux on (dB) | failed | 23.72 | 23.80 |
| slow | in-band loss (dB) | failed | −1.27 | −1.35 |
| slow | tia_fit_residual, hpf_fit_residual | failed | 0.094%, 0.86% | |
| fast | agreement_db | failed | 0.57 | |
| fast | improvement (dB) | failed | 13.15 | 12.58 |
| fast | gain aux on (dB) | failed | 23.80 | 23.64 |
| fast | in-band loss (dB) | failed | 5.30 | 3.96 |
| fast | tia_fit_residual, hpf_fit_residual | failed | 0.082%, 0.48% | |

Every figure comes from `signoff sim signoff/isaro.toml model --corner C --samples 0 --out DIR` with the core extracted by `make extract`. The before column is the merged design with the earlier fits, which stopped at the high-pass fit at every corner. The other residuals at tt were 0.84% (aux gm), 0.14% (x) and 5.3% (codes). The gain agrees within 0.16 dB at every corner. As before, the transistors' in-band loss carries the aux-off blocker's compression, which the linear model does not follow, so the in-band difference is 0.57, 0.08 and 1.34 dB at tt, slow and fast. No blocker-free run was made on this design.

tests/cases/model_tt.params now holds the tt run's parameters (the register bench's figures on them are below). The curve in doc/plots/gain_vs_offset.png is redrawn from them (`make model-sweep`). It peaks at 28.5 dB near 12 MHz with the aux on, and gives 25.90 dB on and 26.58 dB off at 20 MHz.

### Compression of the TIA

With the two-stage TIA and ib_aux at 14 µA, the model bench at fast gave an agreement of 1.585 dB (model 12.79 dB, transistors 11.21 dB), past the 1.5 dB row, and 1.009 dB at tt (11.81 against 10.80 dB). The gain at 20 MHz still agreed within 0.3 dB. A copy of the fast run's two blocker transients with only the blocker 10 dB lower (−35 dBm, run by hand, decks not kept) showed the TIA compressing:

| fast, transistors | blocker −25 dBm | blocker −35 dBm |
|---|---|---|
| blocker gain, aux off (dB) | 29.61 | 31.06 |
| blocker gain, aux on (dB) | 17.47 | 17.55 |
| improvement (dB) | 11.21 | 12.63 |
| wanted gain, aux off (dB) | 33.01 | 34.42 |
| wanted gain, aux on (dB) | 29.73 | 29.96 |

At −35 dBm the transistors are within 0.17 dB of the model's improvement. At −25 dBm the aux-off blocker is 0.28 V at each output half (0.55 V differential peak), while x moves by only about 0.04 V, so it is the output stage that compresses the blocker (by 1.45 dB) and the wanted tone beside it (by 1.41 dB).

The model now divides the TIA's forward conductances into Y by 1 + tia_sat Y². The form is linear at tia_sat = 0 and never changes sign at a large swing. The new block deck (benches/model/tia_swing.sp) runs three TIA pairs, one from each 50 µA mirror of the reference, with the tia deck's 300 Ω source and 1 pF load. Each pair gets a differential current at 80 MHz, the blocker's offset, of 40, 130 and 220 µA a half, and the outputs are recorded over four periods (72 to 122 ns). The top level puts 0.25 to 0.28 V on the output half, the aux-off blocker's swing in the receiver. The bench takes the fundamental of each pair and fits tia_sat by a golden-section search so that the fitted two-port loses the same as the transistors at the two upper levels against the lowest. The two-port's loss is solved at the fundamental by harmonic balance over 64 phases.

| corner | transistors' drop at 130 and 220 µA (dB) | model's drop (dB) | tia_sat (1/V²) |
|---|---|---|---|
| slow | −0.31, −1.05 | −0.40, −1.01 | 6.63 |
| tt | −0.49, −1.43 | −0.58, −1.39 | 6.40 |
| fast | −0.74, −1.90 | −0.83, −1.84 | 9.42 |

A cubic term, 1 − k Y², was tried on the fast data in a script before the bench was changed. It steepens too fast at the top level (−0.88 and −2.30 dB with k = 8), while the saturating form follows both levels within 0.1 dB. The deck took 6.5 s at fast by hand, and the bench is still timed by its two blocker transients, which run beside the block decks.

| corner | figure | before | after | transistors |
|---|---|---|---|---|
| tt | agreement_db | 1.009 | 0.172 | |
| tt | improvement (dB) | 11.811 | 10.630 | 10.802 |
| tt | gain aux on (dB) | 31.91 | 31.81 | 31.83 |
| tt | in-band loss (dB) | −0.50 | −1.30 | −1.26 |
| slow | agreement_db | | 0.152 | |
| slow | improvement (dB) | | 8.092 | 8.245 |
| slow | gain aux on (dB) | | 28.15 | 28.28 |
| slow | in-band loss (dB) | | −1.88 | −1.77 |
| fast | agreement_db | 1.585 | 0.571 | |
| fast | improvement (dB) | 12.794 | 10.638 | 11.208 |
| fast | gain aux on (dB) | 30.02 | 29.92 | 29.73 |
| fast | in-band loss (dB) | 4.68 | 3.02 | 3.29 |

Every figure comes from `signoff sim signoff/isaro.toml model --corner C --samples 0 --out DIR` with the core extracted by `make extract`. The before column is the same design with the linear TIA (commit 950cd1b), and slow was not run there. With the compression in the model, the in-band loss also agrees within 0.3 dB at every corner, because the model's wanted tone is now desensitized by the aux-off blocker as the transistors' is.

tests/cases/model_tt.params now holds the parameters of the tt run above. On them `signoff sim signoff/isaro.toml ctrl --out DIR` prints failures = 0, with the blocker at −13.71, −15.16, −16.37 and −17.40 dBV for gm codes 0 to 3. The curve in doc/plots/gain_vs_offset.png is redrawn from the same file (`model/build.sh sweep` and doc/plots/gain_vs_offset.py, as `make model-sweep` runs them). Its tone is small, so tia_sat plays no part there. It peaks at 33.3 dB near 13 MHz with the aux on and gives 31.75 dB on and 31.24 dB off at 20 MHz. The model's test of the wanted gain against the frequency-domain solution now runs with tia_sat = 0, and a new test checks that tia_sat compresses the aux-off blocker and leaves the aux-on one.

### The committed design

The two-stage TIA was withdrawn (TIA, Two-stage TIA with a smaller aux Gm), and the saturating TIA form stays, since the single-stage TIA compresses the aux-off blocker too, by less. On the committed circuit (single-stage TIA with the shared input-side gate, the quarter-impedance core, ib_aux at 50 µA), the model bench gives, from `signoff sim signoff/isaro.toml model --corner C --samples 0` on commit 615244e with the model of this section merged, which the CI run of commit 056bf04 repeats to the last digit:

| corner | agreement_db | improvement model / transistors (dB) | 20 MHz gain model / transistors (dB) | in-band loss model / transistors (dB) | tia_sat (1/V²) |
|---|---|---|---|---|---|
| tt | 0.05 | 11.12 / 11.17 | 25.87 / 25.89 | 0.01 / 0.09 | 6.28 |
| slow | 0.11 | 8.59 / 8.70 | 23.68 / 23.76 | −1.47 / −1.31 | 5.58 |
| fast | 0.23 | 12.36 / 12.59 | 23.77 / 23.61 | 3.56 / 3.98 | 9.74 |

So the model's 20 MHz gain and in-band loss are within 0.16 and 0.41 dB of the transistors' at every corner, against 1.09 and 1.11 dB at tt before this work (25.19 against 26.28 dB, and +1.35 against +0.24 dB). tests/cases/model_tt.params holds the tt parameters of this table, the ctrl bench prints failures = 0 on them, and doc/plots/gain_vs_offset.png is drawn from them (`make model-sweep`).

### Earlier work

The first model treated the quad as the ideal 25% mixer, with the mid-phase Ron of the lo bench (19.1 Ω at tt) and the usual harmonic weights, and with the TIA inputs a short at the LO harmonics. It gave 9.1 dB of improvement at tt against 11.7 dB, and an input impedance of 81 Ω against 52 Ω on the transistors. A diagnostic receiver transient with a probe in rf_mix (not kept) showed why: the quad's RF input was 84 − j48 Ω with the aux on and 132 − j62 Ω with it off, against 37 Ω and 89 Ω in that model, while the TIA's own ratio of input to output agreed. A TIA input carries about 1.5 pF and the common-mode control inverters, so it is no short at 0.8 to 3.2 GHz, and the switches' currents at the LO harmonics build voltage there. Hence the harmonic transfer above. Adding more harmonics moved the improvement by less than 0.05 dB.

Planted own-side wiring (tests/cases/faults/aux_own_side.patch, high-pass 0 reading y0), run by hand at tt on a copy with the earlier fits: the model bench's extraction read aux_cross0 = 0 in place of 1, and the model's improvement fell from 11.80 to 4.84 dB. The loop bench's suppression fell from 10.09 to 0.69 dB, so the fault is caught by loop_suppression, the shortest bench whose row sees it. The wiring is still read from single-ended drives, and an output read by two phases is left out of the antiphase fits. That case was not run again with the new fits. The model's own test with aux_cross0 = 0 passes.

### Register bench

The register's Verilator bench (model/ctrl_bench.sv, through benches/ctrl.sh) runs the model on tests/cases/model_tt.params, the parameters of the tt run above. It checks the default code after reset, the improvement through the register, a write of aux off, the order of the gm codes, the share of the aux path in the wanted tone growing with the capacitor code, and frames of 4 and 7 bits. With the parameters of the tt run on the quarter-impedance core `signoff sim signoff/isaro.toml ctrl --out DIR` prints failures = 0, with the blocker at −20.68, −21.96, −23.02 and −23.91 dBV for gm codes 0 to 3 (−19.56, −20.89, −21.99 and −22.92 dBV on the earlier parameters). With the aux_en reset fault it printed 3 failures on the earlier parameters; that was not run again.

## Keepers in the aux stage

When aux_en is low, the header (XHEN, XH0, XH1) and footer (XFEN, XF0, XF1) switches of each aux stage are off. That used to leave the inner source nodes sp, sp0, sp1, sn, sn0 and sn1 connected only through off devices, so their voltage depended on leakage alone. Each stage now has six keepers (w 0.3 µm, l 1 µm) that conduct only while the stage is off. nMOS keepers gated by enb pull sp, sp1 and sp0 to vss, and pMOS keepers gated by en pull sn, sn1 and sn0 to vdd. With the header side at vss and the footer side at vdd, every slice of an off stage is reverse biased, with no current through the slices. The keepers then carry only the leakage of the off switches, at most 0.34 µA (XHEN at fast), and hold every node within 4 mV of its rail at every corner. When the stage is on, each keeper adds one small drain junction to a node that already carries the wide switch junctions.

We did not tie sp to vdd and sn to vss. That arrangement turns the slices of an off stage into current sources limited by the keepers. Their current flows through out and leaves the off stage with some gm, which shows up in the loop bench's comparison of aux on against aux off. It also failed to converge at slow when the keepers were made weak enough to keep that current small (see the attempts below).

In the layout, the three sp keepers sit to the right of the footer, above the substrate tap, and the three sn keepers sit to the right of the header, in the n-well below the vdd rail. Each drain reaches its track on a Metal3 riser across the slice rows. enb is taken from the header gate bar and brought down on Metal4. en is taken from its Metal3 column and runs across on Metal4. One pSD shape covers the three sn keepers, because the gaps between the kit's pSD shapes were under the 0.31 µm of rule pSD.b. The cell outline and the core area (65180 µm²) are unchanged.

### The failure

The rx bench's third transient (aux off, blocker on) found no operating point at slow when the core was simulated from its schematic:

    signoff sim signoff/isaro.toml rx --corner slow --samples 0 --schematic
    Error: Transient op failed, timestep too small
    Error: The operating point could not be simulated successfully.

The same failure was reproduced with a short deck, which is benches/rx.sp with its control section cut down to `alterparam blocker=35.6m`, `alterparam aux=0`, `reset`, `op` and prints of the inner nodes. It was run through a scratch configuration with the same corners and cells (on commit 0a43289). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and so did the transient operating point, after 47 s. With the extracted core the same deck converged, but only after true gmin stepping. The off stage's nodes floated near out (sp 0.593 V, sn 0.528 V).

### Attempts

Each attempt was first tried in the schematic with the short deck at slow (--schematic).

| attempt | keepers | short deck at slow | result |
|---|---|---|---|
| 1 | sp to vdd (pMOS on en), sn to vss (nMOS on enb), w 0.3 µm, l 5 µm | converged | The slices of an off stage carry the keeper current (about 3.2 µA on the pMOS side and 9.8 µA on the nMOS side of each stage). Rejected because of the residual gm |
| 2 | as 1, pMOS w 0.15 µm l 7 µm, nMOS w 0.15 µm l 9 µm | failed: transient op, node voltages nan | A weak keeper leaves the node on the slice's subthreshold curve again |
| 3 | sp to vss (nMOS on enb), sn to vdd (pMOS on en), w 0.3 µm, l 1 µm | converged with no gmin stepping at slow and tt, and after dynamic gmin stepping at fast (as the deck did before) | kept and drawn |

### Figures

Before is commit 0a43289, after is the same tree with the keepers, both with the core extracted by `make extract` unless marked schematic.

| figure | corner | before | after |
|---|---|---|---|
| suppression_db (loop) | tt | 10.093 | 10.093 |
| aux_pm_deg (stab) | tt | 69.16 | 69.10 |
| aux_lo_stopped_pm_deg (stab) | tt | 36.73 | 36.69 |
| suppression_db (loop) | slow | 6.866 | 6.867 |
| aux_pm_deg (stab) | slow | 76.38 | 76.31 |
| suppression_db (loop) | fast | 12.029 | 12.039 |
| aux_pm_deg (stab) | fast | 66.59 | 66.52 |
| cancel_db (rx) | slow | 8.71 (CI run of commit 9fd43a9) | 8.705 |
| gain_db (rx) | slow | 23.58 | 23.589 |
| idd_ma (rx) | slow | | 14.175 |
| inband_loss_db (rx) | slow | | −1.150 |
| rx aux-off operating point, schematic | slow | failed | converged |
| cancel_db (rx), schematic | slow | none | 8.729 |
| gain_db (rx), schematic | slow | 23.48 | 23.487 |
| inband_loss_db (rx), schematic | slow | none | −1.127 |

The rx run at slow with the schematic core now gives every figure, including s11_820_db −17.96, s11_880_db −19.95, compression_db 0.063, idd_ma 14.17 and image_rejection_db 34.38. The DC supply current and x0 in the aux-off operating point are the same as before to within 1 nA and 1 µV (extracted core, slow).

`signoff run signoff/core.toml` ends in SIGNOFF PASS (DRC, LVS, pex, spec with hpf_corner, and the centroid fault). The first layout failed DRC on pSD.b, once in each stage, which the shared pSD shape fixed. `python3 -m pytest -q tests` passes (66 tests), and every fault patch still applies.

### Commands

    make extract
    signoff run signoff/core.toml
    signoff sim signoff/isaro.toml loop --corner tt --samples 0      # also stab, and slow and fast
    signoff sim signoff/isaro.toml rx --corner slow --samples 0 --schematic
    signoff sim signoff/isaro.toml rx --corner slow --samples 0
    signoff sim SCRATCH.toml rxop --corner slow --samples 0 --schematic   # the short operating-point deck

Each rx run at slow took 11.5 to 12.5 minutes on one core.

## TIA open-loop gain

The TIA amplifiers gave an open-loop gain of 8.3, 7.9 and 8.2 at tt, slow and fast (tia_op bench a_ol, commit 0a43289) against the 20 of ISARO architecture (Blocks). We split the output conductance at 20 MHz with scratch copies of the tia_op deck run in ngspice outside the repository. At tt the amplifier's transconductance is 10.6 mS and the output admittance 1.22 + j0.40 mS. Removing the output common-mode stages takes the real part to 0.62 mS, so half of the load comes from them. Their gm cancels in differential mode, and their gds and the pMOS Cgd coupling into the AC-coupled gates remain. The capacitive part alone (the bench's two 1 pF loads, the gate coupling caps and the junctions) limits the gain to about 26.

Only one design attempt was needed. Two longer-L trials came before it, and they ran only in the scratch deck at tt, not in the repository.

| trial (scratch, tt) | a_ol | note |
|---|---|---|
| every TIA MOS at L = 0.5 µm, widths and coupling caps 2x | 8.5 | the nMOS gds falls only from 0.27 to 0.25 mS, because the amplifier nMOS sits at Vds = Vgs, which falls to 0.44 V |
| every TIA MOS at L = 0.5 µm, coupling caps 4x | 8.0 | the extra gate capacitance on y adds more than the lower gds saves, and the TIA pole falls to 98 MHz |
| every TIA MOS at L = 1 µm, coupling caps 4x | 6.4 | TIA pole 49 MHz |
| coupling caps 4x alone | 10.7 | |
| self-connected stages x0.92, cross-coupled x1.08 | 22.2 | 20.2 at slow |
| self-connected x0.90, cross-coupled x1.10 | 33.3 | output conductance 0.18 mS |
| self-connected x0.88, cross-coupled x1.12 | 43.5 | output conductance negative |

Attempt 1, tried in the project and then withdrawn. The cross-coupled common-mode stages at the outputs are made 20% stronger than the self-connected ones (nMOS 15 µm against 12.5 µm, pMOS 96 µm against 80 µm, mirror ratios 6 and 5, coupling caps scaled with the pMOS). The common-mode load and the total current stay the same, and the density (20 µA/µm) and the level stay too (vx 0.526 V at tt, unchanged to 0.1 mV). In differential mode the extra cross-coupled gm cancels most of the conductance on y, and the net real part stays positive at every corner (0.27, 0.32 and 0.29 mS in the scratch deck).

| figure | bench | before (0a43289) tt / slow / fast | attempt 1 tt / slow / fast |
|---|---|---|---|
| a_ol | tia_op | 8.31 / 7.92 / 8.17 | 27.6 / 26.7 / 26.2 |
| a_ol_rf | tia_op | 6.11 / 5.42 / 6.40 | 15.7 / 13.1 / 16.4 |
| zt_dm_ohm | tia_op | 1830 / 1355 / 2370 | 2231 / 1624 / 2954 |
| zt_cm_max_ohm (row at most 200) | tia_op | 68.3 / 64.7 / 72.3 | 68.3 / 64.7 / 72.3 |
| tia_pole_mhz | tia_op | 160.8 / 221.2 / 117.3 | 160.3 / 223.7 / 113.0 |
| aux_pm_deg (row at least 45) | stab | 69.2 / 76.4 / 66.6 | 62.6 / 69.4 / 60.2 |
| tia_pm_deg (row at least 45) | stab | 99.3 / – / – | 99.3 / 99.4 / 99.9 |
| aux_lo_stopped_pm_deg | stab | 36.7 / 43.8 / 34.4 | 31.2 / 37.9 / 28.8 |
| suppression_db (row at least 6) | loop | 10.09 / 6.87 / – | 12.20 / 8.86 / 13.98 |
| inband_change_db | loop | −0.55 / −1.01 / – | 1.38 / −1.59 / 6.75 |
| gain_db (row at least 22) | rx | 26.28 / 23.58 / 24.23 | 27.88 / 27.13 / 24.50 |
| cancel_db (row at least 6) | rx | 11.66 / 8.71 / 13.19 | 13.48 / 10.45 / 14.65 |
| s11_820_db / s11_880_db (rows at most −7) | rx | −27.5, −20.9 / −18.0, −20.0 / −16.9, −14.3 | −24.0, −20.2 / −19.0, −20.0 / −15.2, −13.9 |
| compression_db (row at most 1) | rx | 0.10 / 0.13 / 0.05 | 0.03 / 0.15 / 0.72 |
| inband_loss_db (stretch, at most 1) | rx | – / – / 2.95 | 0.53 / −1.98 / 5.28 |
| idd_ma (row at most 22 at tt) | rx | – | 15.30 / 14.18 / 16.34 |
| gap_ps / ron_ohm | lo, slow | 57.5 / 24.5 | 57.5 / 24.7 |

Every row of these benches is met at every corner that was run. The before figures come from the tia_op, stab (tt) and loop (tt, slow) benches run here on 0a43289. The rx, stab at slow and fast, and lo figures come from the extracted column of the design notes' table. The attempt's figures were made with `signoff sim signoff/isaro.toml BENCH --corner C --samples 0 --out DIR` on the attempt's tree with the core extracted: tia_op and stab at tt, slow and fast, loop at tt, slow and fast, lo at slow, and rx at tt, slow and fast. 

The stronger amplifier carries more of the aux loop gain into band. At fast the loop bench's in-band change goes from about 3.9 to 6.75 dB, and the rx stretch row inband_loss from 2.95 to 5.28 dB. The rx compression at fast rises from 0.05 to 0.72 dB against the 1 dB row. The aux loop's margin falls by about 7° at every corner. The margin with the LO stopped falls to 28.8° at fast, and that figure is not a row of the specification.

`signoff run signoff/core.toml` ends in SIGNOFF PASS with the change. The core itself is unchanged.

The following were not run: the mismatch row (loop, 20 samples at slow), startup (the common-mode stages' gate RC moves from 21 to 23 ns), model, noise and the crossings. The gain now rests on the difference between the self-connected and cross-coupled stages, and the mismatch row should be run before the change is signed off.

Conclusion: a_ol 27.6, 26.7 and 26.2 at tt, slow and fast, against the 20 that was asked for. The lowest is 26.2 at fast.

The change went into the project as commit 8889efa and through a whole CI run there (bash .ci/run on a fresh clone, core extracted). Every row passed, with cancellation 13.5, 10.5 and 14.7 dB, gain 27.9, 27.1 and 24.5 dB and compression 0.02, 0.11 and 0.73 dB at tt, slow and fast. Twenty mismatch samples of the stab bench gave an aux margin of 66.7 to 70.4° at slow and 59.3 to 63.2° at fast, and twenty of tia_op at fast an open-loop gain of 23.0 to 28.0. But the model's agreement at fast fell from 0.70 to 1.44 dB, against the 1.5 dB row. The model gives 16.09 dB of improvement there and the transistors 14.65 dB.

A rerun of the two blocker transients at fast with the blocker 10 dB lower (−35 dBm, the model bench's decks with only the level changed) showed why. With the aux off the blocker's gain was 29.04 dB at −35 dBm and 27.94 dB at −25 dBm, while with the aux on it was 12.74 and 12.72 dB. So the stronger TIA compresses the aux-off blocker by 1.1 dB at −25 dBm, and the linear model, which agrees within 0.2 dB with the small-signal improvement (16.30 dB), cannot follow. The conductance cancellation rests on the difference of two inverter pairs whose gm falls with a large output swing.

We withdrew the change. It bought open-loop gain by making the TIA less linear, in a receiver whose purpose is to tolerate blockers: compression at fast went from 0.05 to 0.73 dB of the 1 dB row, the in-band loss at fast from 2.95 to 5.27 dB, and the aux margin fell by 7°. None of the rows needs the higher gain. signoff/pending keeps the architecture's open-loop gain of 20 as unmet, with these attempts and the best figure.

### Two-stage amplifier attempts

After the input-side control change, the two-stage route was tried on scratch copies of the TIA, with the tia_op and stab decks run on them outside the repository and the chosen one run through the benches of the project. Attempt 4 went into the project later with a smaller aux Gm, and was withdrawn again (Two-stage TIA with a smaller aux Gm, below). Each attempt adds a preamplifier per side in front of the amplifier pMOS, crossed so that the DM gain adds: the preamplifier of side p drives the pMOS gate of side n. The preamplifier is an nMOS common-source stage on x (DC-coupled, so it adds no gate feed of its own) with a pMOS load whose gate, g1, is the midpoint of two resistors from ap and an. The loads are current sources in differential mode and diodes in common mode, so the preamplifier's common-mode gain stays below one and its output level needs no bias. The amplifier nMOS stays on x, which keeps the DC level of x.

| attempt | change | a_ol tt | aux_pm_deg tt | note |
|---|---|---|---|---|
| 2 | preamplifier (nMOS 12 µm, pMOS 48 µm, L 0.25 µm, 7.5 kΩ rppd) drives the amplifier pMOS gate through the 2 pF cap alone | 33.0 | 20.7 | aux_lo_stopped −7.9 (T outside −1), same with CF 0.40 pF (21.6°) |
| 2b | as 2, with 0.1 pF Miller caps from each output to the preamplifier that drives it | 30.6 | 31.4 | aux_lo_stopped −1.8 |
| 3 | the amplifier pMOS gate summed from x (1.0 pF) and from the crossed preamplifier (1.0 pF), 0.22 pF between ap and an | 20.9 | 52.0 | the boost fades above the preamplifier pole, so the TIA keeps the old HF behaviour |
| 4 | as 3, preamplifier at L 0.5 µm (nMOS 18 µm, pMOS 72 µm, 36 kΩ rppd), pMOS gate summed 0.49 pF from x and 1.54 pF from the preamplifier, 0.38 pF between ap and an | 35.3 | 52.1 | below |

The aux loop's crossover lies near 600 MHz (stab deck's T at tt). A preamplifier that raises the TIA's gain up there moves the crossover out to where the phase is gone, and a Miller cap only trades gain for margin. In attempts 3 and 4 the boost fades above the preamplifier's pole, so the TIA keeps its single-stage behaviour at high frequency.

Attempt 4 on the benches of the project (`signoff sim signoff/isaro.toml BENCH --corner C --samples 0`, core extracted):

| figure | bench | committed TIA tt / slow / fast | attempt 4 tt / slow / fast |
|---|---|---|---|
| a_ol | tia_op | 8.31 / 7.92 / 8.17 | 35.3 / 34.5 / 31.7 |
| tia_pole_mhz | tia_op | 159.3 / 223.4 / 113.7 | 249.5 / 316.8 / 185.3 |
| tia_pole_src_mhz | tia_op | 145.7 / 188.1 / 117.4 | 95.5 / 137.4 / 65.7 |
| zt_cm_max_ohm (row at most 200) | tia_op | 74.3 / 70.8 / 78.4 | 132.8 / 123.6 / 134.7 |
| tia_idd_ma | tia_op | 3.11 / 2.92 / 3.26 | 3.84 / 3.64 / 3.97 |
| aux_pm_deg (row at least 45) | stab | 64.5 / 72.8 / 63.4 | 52.1 / 56.9 / 49.9 |
| tia_pm_deg (row at least 45) | stab | 102.7 / 103.0 / 103.2 | 102.4 / 95.8 / 111.1 |
| cm_loop_gain_db | stab | −7.8 / −9.3 / −6.8 | −10.6 / −11.9 / −9.5 |
| aux_lo_stopped_pm_deg | stab | 35.4 / 41.2 / 32.7 | 18.2 / 23.2 / 16.3 |
| suppression_db (row at least 6) | loop | 10.32 / 7.08 / 12.25 | 14.66 / 11.21 / 15.86 |
| inband_change_db | loop | −0.57 / −1.06 / 2.79 | 1.77 / −2.37 / 8.24 |
| gain_db (row at least 22) | rx, fast | 24.62 | 25.20 |
| cancel_db (row at least 6) | rx, fast | 13.15 | 16.10 |
| compression_db (row at most 1) | rx, fast | 0.04 | 1.09 |
| inband_loss_db (stretch, at most 1) | rx, fast | 2.86 | 8.65 |
| idd_ma | rx, fast | 16.33 | 17.70 |

The gain goal is met at every corner and so are the stability rows, but the rx bench at fast misses the blocker-tolerance row (1.09 dB against 1 dB), so attempt 4 was not taken. As in the withdrawn attempt, the higher gain also carries the aux loop gain into band (in-band loss 8.65 dB at fast), and the aux stages would need less gm for the same loop gain at 80 MHz.

The pair was also driven alone at fast in a scratch transient: an 80 MHz differential tone through 300 Ω, the outputs loaded as in tia_op, its amplitude read over 200 to 300 ns. At about 0.22 V on each output against a tone 10 dB smaller, the committed TIA loses 1.02 dB and attempt 4 1.04 dB, and the committed TIA already loses 0.10 dB at 78 mV. So neither meets a 0.1 dB loss at 0.25 V in this test, while the committed TIA compresses the wanted tone by only 0.04 dB in the rx bench at fast.

Conclusion: a_ol of at least 30 was reached (35.3, 34.5 and 31.7 at tt, slow and fast, attempt 4) but not linearly. The best linear figure stays 8.3 at tt (committed TIA). The noise deck, startup, the mismatch row and rx at tt and slow were not run on attempt 4.

### Two-stage TIA with a smaller aux Gm

This design was in the project for one commit and was withdrawn, so the committed TIA is the single-stage one with the shared input-side gate. It met every row of the rx, loop, stab and tia_op benches at every corner and gave the lowest noise estimate of this work, but two binding rows missed at fast on the runs that followed:

- startup (`signoff sim signoff/isaro.toml startup`): 403.5 ns at tt, 335.2 ns at slow and 588.8 ns at fast, against at most 500 ns. The four aux pMOS gates were last at fast, and ib_aux held its band only from 524.9 ns. The four gate feeds draw their start-up charge (four 4 pF caps) from vbp, which the 14 µA sink of the bias block pulls down alone, about four times slower than at 50 µA.
- model_agreement (`signoff sim signoff/isaro.toml model`): 1.01 dB at tt (model 11.81, transistors 10.80 dB) and 1.59 dB at fast (12.79 against 11.21 dB), against at most 1.5 dB. As with the stronger cross-coupled stages (TIA open-loop gain, below), the larger transimpedance swings the aux-off blocker further and the TIA compresses it, which the linear model does not follow.

A start-up feed that does not rest on ib_aux alone (for example a separate, stronger vbp mirror in the drawn aux bias) and a large-signal term in the model's TIA would be needed before it can come back. The record of the design follows.

Its gain was spent on a smaller aux Gm. The compression of attempt 4 came with an aux loop gain that had doubled (loop_gain_80 2.89 against 1.34 at slow), so the aux Gm can be halved for the loop gain of the single-stage TIA. The aux stages have no bias of their own to change, because the core mirrors ib_aux into every slice and into the vb branch. We therefore lower the current that the bias block sinks from ib_aux (XMOA 2.03 µm, 14 µA against 50 µA). At code 2 each aux stage now carries about 140 µA and the vb branch 56 µA, so the aux path draws about 1.6 mA less, which pays for the two preamplifiers (0.73 mA a pair).

The current was chosen on the loop bench with the two-stage TIA in place (`signoff sim signoff/isaro.toml loop --corner C --samples 0`, core extracted):

| ib_aux (µA) | suppression_db slow | loop_gain_80 slow | suppression_db tt | suppression_db fast | inband_change_db fast |
|---|---|---|---|---|---|
| 50 (attempt 4) | 11.52 | 2.89 | 14.31 | 14.87 | 8.85 |
| 30 | 9.69 | 2.16 | 12.33 | 12.88 | 6.78 |
| 22 | 8.62 | 1.80 | 11.17 | 11.71 | 5.62 |
| 18 | 7.94 | 1.60 | 10.44 | 10.98 | 4.92 |
| 14 (taken) | 7.13 | 1.37 | 9.56 | 10.11 | 4.12 |
| 12 | 6.65 | 1.24 | 9.04 | 9.59 | 3.67 |
| single-stage TIA, 50 | 6.67 | 1.34 | 9.41 | 11.08 | 3.13 |

At 12 µA the slow corner would fall just below the single-stage TIA's 6.67 dB, so 14 µA is taken. The in-band change at fast cannot come back to the single-stage figure at the same loop gain at 80 MHz, because the preamplifier's boost fades above its pole, so the two-stage TIA carries relatively more of the loop gain into band than at 80 MHz.

The lower current puts the aux devices near weak inversion. At slow the operating point of the loop bench gives vb 0.468 V, x 0.591 V and 0.534 V on ib_aux, and the base slice's nMOS sits 35 mV above threshold with Vds 0.589 V against a Vdsat of 0.109 V (pMOS 0.486 V against 0.133 V). At fast vb is 0.302 V and both devices keep more than 0.29 V above Vdsat. The nMOS side of a stage now carries about 8 µA (slow) to 12 µA (fast) more than the pMOS side, and the output sits 2.9 mV (slow) to 9.5 mV (fast) above x. The vb diode is about 1 kΩ at 56 µA, which the aux_path bench sees in series with R2, and the high-pass corner moves from 42.41, 58.92 and 30.78 MHz to 39.50, 55.15 and 28.54 MHz at tt, slow and fast (`signoff sim signoff/core.toml aux_path`, row 20 to 80 MHz).

Figures before (commit 4958166) and after, from `signoff sim signoff/isaro.toml BENCH --corner C --samples 0 --out DIR` with the core extracted:

| figure | bench | before tt / slow / fast | after tt / slow / fast |
|---|---|---|---|
| a_ol | tia_op | 8.31 / 7.92 / 8.17 | 35.34 / 34.52 / 31.72 |
| a_ol_rf | tia_op | 6.11 / 5.42 / 6.40 | 27.14 / 24.85 / 25.71 |
| zt_dm_ohm | tia_op | 1922 / 1412 / 2515 | 2373 / 1736 / 3184 |
| zt_cm_max_ohm (row at most 200) | tia_op | 74.3 / 70.8 / 78.4 | 132.8 / 123.6 / 134.7 |
| tia_pole_mhz | tia_op | 159.3 / 223.4 / 113.7 | 249.5 / 316.8 / 185.3 |
| tia_pole_src_mhz | tia_op | 145.7 / 188.1 / 117.4 | 95.5 / 137.4 / 65.7 |
| tia_idd_ma | tia_op | 3.11 / 2.92 / 3.26 | 3.84 / 3.64 / 3.97 |
| aux_pm_deg (row at least 45) | stab | 72.4 / 82.9 / 67.1 | 84.6 / 93.7 / 81.6 |
| tia_pm_deg (row at least 45) | stab | 102.5 / 102.7 / 102.9 | 98.7 / 93.5 / 106.8 |
| cm_loop_gain_db | stab | −7.2 / −8.9 / −6.0 | −15.9 / −17.8 / −14.7 |
| aux_lo_stopped_pm_deg | stab | 41.5 / 49.2 / 35.8 | 35.1 / 40.5 / 31.9 |
| suppression_db (row at least 6) | loop | 9.41 / 6.67 / 11.08 | 9.56 / 7.13 / 10.11 |
| loop_gain_80 | loop | 2.03 / 1.34 / 2.60 | 2.01 / 1.37 / 2.25 |
| inband_change_db | loop | −0.20 / −1.02 / 3.13 | −0.40 / −1.38 / 4.12 |
| gain_db (row at least 22) | rx | – / – / 23.68 | 32.08 / 28.44 / 29.99 |
| cancel_db (row at least 6) | rx | – / – / 12.58 | 10.81 / 8.25 / 11.19 |
| s11_820_db / s11_880_db (rows at most −7) | rx | – / – / −16.8, −14.2 | −20.8, −18.6 / −20.0, −19.3 / −14.6, −13.3 |
| compression_db (row at most 1) | rx | – / – / 0.05 | 0.27 / 0.16 / 0.24 |
| inband_loss_db (stretch, at most 1) | rx | – / – / 3.96 | −1.25 / −1.77 / 3.28 |
| idd_ma (row at most 22 at tt) | rx | – / – / 16.51 | 15.28 / 14.18 / 16.25 |

The mismatch row (loop, 20 samples at slow, `--samples 20`) gives 6.75 to 7.40 dB. Every binding row of these benches is met at every corner, and the in-band loss stretch row still misses at fast. The stronger TIA raises the conversion gain by about 6 dB, and the smaller aux Gm moves the aux loop's crossover down, so its margin rises by 11 to 15° and the common-mode loop gain falls by about 9 dB. The in-band loss at fast falls from 3.96 to 3.28 dB. The compression grows from 0.05 to 0.24 dB at fast and reaches 0.27 dB at tt, well inside the 1 dB row. The margin with the LO stopped falls by 4 to 9°, to 31.9° at fast, which is not a row.

The noise bench (`signoff sim signoff/isaro.toml noise --corner C --samples 0`, an estimate referred through the running receiver) gives:

| figure | before tt / slow | after tt / slow |
|---|---|---|
| nf_db (stretch, at most 8) | 12.81 / 15.79 | 9.39 / 12.11 |
| noise_current_pa | 23.96 / 21.80 | 15.97 / 14.65 |
| current_per_emf_ma_v | 4.49 / 3.09 | 4.75 / 3.31 |
| nf_rf_db | 2.91 / 3.55 | 2.76 / 3.41 |

The baseband noise current falls by a third at tt and the estimate by 3.4 dB at tt and 3.7 dB at slow, because the aux path's noise (R2, the feeds and the aux devices) now reaches x through about half the aux gm, while the TIA's higher gain lets more of the mixer current into its input.

The startup bench of the project names the four gates of the former input-side control (gxsp, gxsn, gxcp and gxcn), which the shared gx replaced, so it stops on those vectors with either TIA. A scratch copy of the bench that bands gx and the preamplifier's g1 in their place (29 nodes) settles in 335.2 ns at slow against the 500 ns row, with the LNTA's pMOS gate last and the aux pMOS gates at 273.0 ns. It was not run at tt or fast, and the bench itself was not changed here.

The rx figures before were run at fast only, and the tt and slow columns are left empty. The model bench, the crossings and the lo bench were not run with the change.

## High-pass capacitor code

The capacitor code sets the first series cap of the high-pass (XC1 always in, XCU0 on code bit 0, XCU1 on code bit 1). ISARO architecture (Ports) asks for about 20% a code step. With the former sizes (0.31, 0.68, 1.05 and 1.42 pF for codes 0 to 3) the corner ratio between neighbouring codes was 1.28, 1.18 and 1.13 at tt. The three MIMs were resized on a copy of the project to spread the steps, with code 2 held at its former total. The best sizes gained about one point a step and were not adopted, because no binary pair can meet the band (below) and the change would have moved every extracted figure for that.

### Why 15 to 25% a step cannot be met

We fitted the extracted corner at the four former codes (tt) to f = k (C + c0)^-n and got c0 = 0.24 pF and n = 0.48 (rms error 0.08%). The fit stayed within 0.5% when the sizes were changed. The model bench's fitted hpf_c1 also sits above the drawn value (0.50 pF at code 0 against 0.32 pF), so part of the offset is the network's loading rather than a real capacitor.

A binary code adds the same CU0 at the 0-to-1 step and at the 2-to-3 step. Let a, b and c be the ratios of (C + c0) across the three steps. Then x1 - x0 = x3 - x2 gives 1 - 1/a = b (c - 1). If steps 2 and 3 each move the corner by 15% (b, c at least 1.15^(1/n) = 1.34), step 1 must be at least 33%. If step 1 is held to 25%, steps 2 and 3 cannot both exceed about 12.8%. No sizes meet the band on all three steps, whatever the switches. The best split, by the fit and then by simulation, is about 26.5%, 13.5% and 13.5%.

Exact 20% steps need the two bits to act on different elements. For example, bit 0 can switch part of C1 and bit 1 part of C2, so the factors multiply. That changes the topology and was not tried.

### Sizes tried

Every figure is the extracted core's, from aux_path (worst of the four phases). The step is the ratio of the corners of neighbouring codes, minus one.

| Run | XC1 (um) | XCU0 (um) | XCU1 (um) | C1 by code (pF) | tt corner, codes 0 to 3 (MHz) | tt steps |
|---|---|---|---|---|---|---|
| former | 14.5 x 14.5 | 15.6 x 15.6 | 22.2 x 22.2 | 0.32, 0.68, 1.05, 1.42 | 62.56, 49.02, 41.70, 36.93 | 27.6, 17.6, 12.9% |
| sweep | 15.7 x 15.7 | 16.0 x 16.0 | 21.4 x 21.4 | | 60.09, 47.34, 41.73, 36.72 | 26.9, 13.4, 13.6% |
| sweep | 15.7 x 15.7 | 16.3 x 16.3 | 21.4 x 21.4 | | 60.09, 46.99, 41.73, 36.56 | 27.9, 12.6, 14.2% |
| sweep | 15.9 x 15.9 | 16.0 x 16.0 | 21.25 x 21.25 | | 59.69, 47.14, 41.75, 36.73 | 26.6, 12.9, 13.7% |
| sweep | 16.1 x 16.1 | 16.0 x 16.0 | 21.1 x 21.1 | | 59.28, 46.93, 41.76, 36.74 | 26.3, 12.4, 13.7% |
| sweep | 15.9 x 15.9 | 15.8 x 15.8 | 21.25 x 21.25 | | 59.69, 47.36, 41.75, 36.84 | 26.0, 13.5, 13.3% |
| sweep | 16.1 x 16.1 | 16.2 x 16.2 | 21.1 x 21.1 | | 59.28, 46.71, 41.76, 36.63 | 26.9, 11.9, 14.0% |
| sweep | 15.5 x 15.5 | 16.0 x 16.0 | 21.55 x 21.55 | | 60.50, 47.53, 41.72, 36.72 | 27.3, 13.9, 13.6% |
| sweep | 15.7 x 15.7 | 15.8 x 15.8 | 21.4 x 21.4 | | 60.09, 47.57, 41.73, 36.83 | 26.3, 14.0, 13.3% |
| sweep | 15.5 x 15.5 | 15.8 x 15.8 | 21.55 x 21.55 | | 60.50, 47.77, 41.72, 36.82 | 26.6, 14.5, 13.3% |
| sweep | 15.5 x 15.5 | 15.6 x 15.6 | 21.55 x 21.55 | | 60.50, 48.00, 41.72, 36.93 | 26.0, 15.1, 13.0% |
| sweep | 15.3 x 15.3 | 15.6 x 15.6 | 21.7 x 21.7 | | 60.91, 48.21, 41.70, 36.92 | 26.3, 15.6, 12.9% |
| sweep | 15.7 x 15.7 | 15.9 x 15.9 | 21.4 x 21.4 | | 60.09, 47.45, 41.73, 36.78 | 26.6, 13.7, 13.5% |
| drawn 1 | 14.5 x 17.0 | 16.2 x 15.6 | 21.4 x 21.4 | 0.37, 0.75, 1.06, 1.43 | 60.38, 47.59, 41.75, 36.79 | 26.9, 14.0, 13.5% |
| drawn 2 (best) | 14.5 x 17.0 | 16.0 x 15.6 | 21.4 x 21.4 | 0.37, 0.74, 1.06, 1.43 | 60.38, 47.71, 41.75, 36.85 | 26.6, 14.3, 13.3% |

Sizes are w x l (w along x in the layout). The sweep rows were run on copies of the former extracted netlist with only the three MIM sizes edited (scratch script, square MIMs, extracted plate parasitics of the former layout). The drawn rows come from `make extract` on the changed layout.

Square MIMs near 15.7 and 21.4 um did not fit the cell's 40 um width, and a wider CU0 came within 0.35 um of CU1 (Metal5 space 0.6 um). So XC1 is drawn 14.5 um wide and 17.0 um tall under C2, and XCU0 keeps its 15.6 um height and is widened to 16.0 um. Every MIM is far below the 5625 um2 of MIM.g. The cell's outline and the core's area (65180 um2) did not change. The switches were not changed (XSW0 about 150 ohm against 5.3 kohm at 80 MHz, XSW1 about 76 ohm against 2.9 kohm).

One try with a resistive XSW0 (0.5, 0.3 and 0.2 um wide, to make CU0 weaker at the higher corners) made things worse. The loss moves the +90 degree point down at code 1 (tt steps 38.0, 4.4 and 16.8% at 0.5 um), so that idea was dropped.

### Corner at every code and corner (extracted, best sizes, not adopted)

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Steps | Code 2 before |
|---|---|---|---|---|---|---|
| tt | 60.38 | 47.71 | 41.75 | 36.85 | 26.6, 14.3, 13.3% | 41.70 |
| slow | 86.42 | 68.36 | 60.04 | 53.03 | 26.4, 13.8, 13.2% | 59.92 |
| fast | 42.97 | 33.98 | 29.70 | 26.24 | 26.4, 14.4, 13.2% | 29.67 |

Corners are in MHz. Code 2's cap grew by 0.2% (704.5 against 703.1 um2), and its corner moved by 0.1% at tt, 0.2% at slow and 0.1% at fast. Before the change the steps were 27.4 to 27.6%, 17.0 to 17.8% and 12.8 to 12.9% over the three corners. Measured as a fall from the lower code instead (1 - f(k+1)/f(k)), the best sizes' steps are 21.0, 12.5 and 11.7% at tt (former 21.6, 14.9 and 11.4%). The schematic gives 63.95, 49.86, 43.27 and 38.03 MHz at tt (steps 28.3, 15.2 and 13.8%). Code 0 at slow is above 80 MHz both before (89.3) and after (86.4). The hpf_corner row judges code 2 only.

### Receiver benches

Loop bench, suppression in dB (extracted core):

| Corner | Sizes | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|
| tt | former | 5.34 | 8.46 | 10.09 | 11.02 |
| tt | best | 5.93 | 8.80 | 10.10 | 11.04 |
| slow | former | 2.67 | 5.19 | 6.87 | 7.94 |
| slow | best | 3.06 | 5.52 | 6.87 | 7.96 |
| fast | former | 7.61 | 10.65 | 12.03 | 12.75 |
| fast | best | 8.25 | 10.96 | 12.04 | 12.77 |

At tt and code 2 the loop gain at 80 MHz went from 2.309 to 2.313, the in-band change from -0.555 to -0.558 dB and zt_off at 20 MHz from 922.33 to 922.29 ohm.

Stab bench at the default code (degrees):

| Corner | aux_pm before | aux_pm after | aux_lo_stopped_pm before | after | tia_pm | lnta_pm |
|---|---|---|---|---|---|---|
| tt | 69.16 | 69.36 | 36.73 | 36.93 | 99.32 (unchanged) | 158.4 (unchanged) |
| slow | 76.38 | 76.60 | 43.78 | 44.00 | 99.43 | 155.6 |
| fast | 66.59 | 66.79 | 34.42 | 34.62 | 99.94 | 153.97 |

`signoff run signoff/core.toml` ends in SIGNOFF PASS (DRC, LVS, pex, hpf_corner 29.70 to 60.04 MHz over the corners), and `python3 -m pytest -q tests` passes (66 tests).

### Commands

The figures were made on copies of the project with `make extract`, `signoff sim signoff/core.toml aux_path --at cap_code=0,1,2,3` (with the cap code given as a deck parameter, as in the loop bench), `signoff sim signoff/isaro.toml loop --at cap_code=0,1,2,3`, the stab bench at each corner and `signoff run signoff/core.toml`. The sweep rows came from a scratch script that edited only the three MIM sizes in a copy of the extracted netlist.

## LO boundary and the drawn LO generator and reference

### Static divider

The TSPC flip-flops of the Johnson counter were dynamic, so a stopped clock let f1b and f1o leak to mid-rail and move the drive to another phase (ISARO design review, R29). Each dynamic node (f1a, f1b, f1o and those of flip-flop 2) now has a keeper made of a small switch in series with a long device (0.15/10 µm nMOS or 0.15/5 µm pMOS), which sources or sinks about 1 µA. That holds the nodes against leakage and leaves the counter's timing alone. The lo_stop bench runs eight copies of the LO generator with the quad's gate networks and the register's clock input, four stopped high and four stopped low after 24 to 27 cycles, so every counter state is held at each clock level for 2 µs. On the schematic it gives no phase change at slow and fast, and 0.73 and 0.69 µA at the end of the high and low stops at fast, about 2 nA at slow (signoff sim, lo_stop bench). The old divider in the same bench gave 10 phase changes and up to 404 µA at fast, so the bench catches the failure.

With a DC state of its own, the receiver's operating point converges with no nodeset. An `op` of the rx deck at slow without benches/divider_state.spice landed in a legal state (lo3 on), and the rx bench at slow then gave the same figures as before (gain 23.82 dB, cancellation 8.67 dB, signoff sim on commit 3c70d65). The rx, startup, noise and currents benches no longer include the nodesets, and the file is gone.

Failures met on the way:

- Keepers gated from the slow q1b inverter pulled f1o back down in the next clock-low half. The keepers are now gated from fast nodes or made too weak to matter.
- A keeper from f1a to f1n, or even a small inverter's gate on f1a, turned the slow corner's divide-by-4 into divide-by-5 or 6. A long device used directly as a keeper puts 10 to 20 fF of gate on the node, so the keepers are current-limited switches in series with long devices.
- The f1a and f1b keepers sharing f1n gave a path from f1b to f1a while the clock is low (0.8 µA at the end of a low stop at slow). The f1a keeper has its own clock switch.
- Dropping devices while writing vectors that no longer existed left an old raw file in place, and a few ablation runs read it. Each run now deletes its raw file first.

The divider's margin at slow is small. The LO generator alone at ss and −20 °C divides by four at 1.08 V and fails at 1.04 V, before and after the keepers (scratch runs counting lo0's rising edges from 10 to 20 ns).

### LO monitor and the register's clock

lo_mon is q1 buffered through two inverters, with the same first inverter on q1b, q2 and q2b as dummies, so the decoders of all four phases see equal loads (ISARO design review, R27). Every bench that holds the LO generator loads lo_mon with benches/reg_clk.spice, the input of the sg13g2_buf_4 at the root of the routed register's clock tree and 10 fF of wire. With the drawn LO generator extracted, the monitor in the lo bench is high for 569 ps and low for 681 ps at slow (duty 0.455), and its slowest edge is 105 ps (signoff sim, lo bench at slow, on the merge of commit b8e77f8). Its rising edge trails the falling one by about 45 ps.

The register's benches clock lo_clk with those high and low times (benches/lo_mon.svh), and the flow constrains lo_clk with a high time of 0.56 ns and a 0.11 ns input transition (ISARO design review, R28). flow/run.sh prints the worst minimum-pulse-width slack of the slow and fast Liberty corners, read in ps from OpenSTA's verbose report because it prints two decimals in any unit. With the monitor's waveform it gives 0.332 ns. With a 192 ps high time, the shortest phase of the earlier notes, the same check gave −0.032 ns at the slow corner (a scratch copy of the flow folder), so the row flow_pulse_width would catch a 25% clock.

### Drawn bias reference

layout/bias.py draws the reference in 96 × 48 µm. The nMOS row holds XM1 between the two halves of XM2 with the output mirrors outside and dummies at both ends, the pMOS row holds XM3 and XM4 as one four-finger device in ABBA order over XM1, and XRS is eight straight rsil segments with a dummy segment at each end. XRS was rewritten in the schematic as the eight segments drawn (rsil w=0.5u l=37.09u, 4138 Ω against 4136 Ω for the bent resistor at tt). The reference current moved by at most 0.7% (50.81 against 51.19 µA at slow), because the segment ends do not follow the corner's sheet resistance. signoff/bias.toml runs the reference alone from a 1 ms ramp with its receiving loads (benches/bias_alone.sp) and gives SIGNOFF PASS, with iref_ua 49.35, 50.81 and 48.07 µA at tt, slow and fast, equal extracted and on the schematic to every printed digit (signoff sim on branch bias). Because device names do not survive extraction, that bench takes gm·R from a copy of XM1 held at the reference's own vn and a copy of XRS across ns. The receiver's bias bench keeps only the 100 ns ramp.

Failures met on the way:

- Drawing XMO as one 7.25 µm finger instead of two raised the reference current from 49.35 to 56.18 µA at tt, because the sg13_lv threshold depends on the finger width. LVS accepts either, since it compares total w and l, so every mirror is drawn with the schematic's fingers.
- A Via1 pad on XMSS's drain sat 0.1 µm above the Metal1 line to XMSK's gate (M1.b). The via moved up 0.4 µm.
- XMSU's 10 µm gate blocked both vp and vs. XMSK's drain joins vp on Metal2 through the channel, and vs runs on Metal3.

### Drawn LO generator

layout/lo_gen.py draws the four phase paths as one cell placed four times (plain, mirrored left to right, top to bottom, and turned), so the wire from each driver to its pin is the same in all four (6.1 fF each extracted). The counter is one row with the clock buffer's gate on the axis and flip-flop 2 drawn as the mirror of flip-flop 1, and each state net branches symmetrically to its two phase paths. The block is 15,164 µm². DRC, LVS and extraction take 7, 1 and 1 s.

The extracted gaps against the schematic ones (lo_gen bench, signoff sim on commit 682b4ac, schematic with its former wire estimates):

| corner | gap_ps schematic / extracted | freq_mhz | idd_ma schematic / extracted |
|---|---|---|---|
| tt | 34.43 / 36.02 | 800.0 / 800.0 | 1.962 / 1.987 |
| slow | 55.27 / no value | 800.0 / no value | 1.640 / – |
| fast | 24.43 / 25.04 | 800.0 / 800.0 | 2.306 / 2.316 |

At tt the four gaps at half supply are 66.8, 61.2, 65.8 and 62.0 ps extracted, against 62.6, 61.9, 61.9 and 62.9 ps on the schematic. The lob1 and lob3 interlock wires run along the side bars and extract at 21.3 fF against 16.1 fF for lob0 and lob2, a result of the mirrored placement.

At slow, extracted, that first drawing dropped clock edges. Flip-flop 2 put out a 60 ps glitch on f2o at the clock's rising edge, and flip-flop 1 sampled it. Each of these loads alone broke slow on the schematic: 6 fF on d2 (4 fF passed), 5 fF on f1a and f2a with 4 fF on f1m and f2m, the extracted f1o and f2o loads (15.5 and 21.7 fF), or 0.3 times all the extracted counter loads.

The same first drawing, extracted in the startup bench at fast, ran the LO at 798.82 MHz over the last 50 ns, so settle_ns read 1000 ns (signoff sim with a scratch copy of the receiver's configuration that named the LO generator's layout, on commit f49e8c0). With the fix below the startup bench gave 341.48 and 353.73 ns at slow and fast.

The main cause was the clock, not the glitch. The single-finger clock buffer (7 and 17 µm devices) carries a large gate resistance in the kit's model, and at slow with the drawn load the clock was a triangle peaking at 0.78 to 0.88 V. Wider single fingers made it worse. With the buffer fingered (6/15 µm and 18/48 µm in two and four fingers) the clock reaches the supply in about 60 ps. The flip-flops were then sized for their wiring: f?b was not precharged within a low half-period, f?o took several cycles to fall and f?a missed setup. The precharge pMOS is now 6.2 µm, the f?b discharge pair 10 and 12.4 µm, the output pMOS 12.4 µm, the output nMOS stack 8.8 µm, the first-stage pMOS pair 10 µm each, the data nMOS 2.5 µm and the d2 inverter 3.1/7.6 µm, each wide device in fingers. The f2o track lay beside the clock track and coupled 8.4 fF to it, which kicked f2o down while only its keeper held it. A ground track between them brings that to 0.4 fF.

The LO generator alone, extracted and on the schematic (lo_gen bench, signoff run signoff/lo_gen.toml and signoff sim --schematic on commit b8e77f8):

| corner | gap_ps schematic / extracted | freq_mhz extracted | idd_ma schematic / extracted |
|---|---|---|---|
| tt | 37.96 / 35.72 | 799.99 | 2.82 / 2.97 |
| slow | 61.90 / 61.47 | 799.99 | 2.38 / 2.55 |
| fast | 26.98 / 24.57 | 799.99 | 3.34 / 3.44 |

The block is now 16,552 µm² with 464 fF of extracted wiring (CI run of commit 95f0ad3), and it draws about 1 mA more than before. In the lo bench with the core, extracted, the gap is 34.6, 57.6 and 24.4 ps and Ron 19.0, 22.3 and 20.7 Ω at tt, slow and fast, and the monitor is high for 587, 569 and 597 ps with its slowest edge 105 ps at slow (signoff sim, lo bench, the merge of commit b8e77f8). The flow's constraint and the register's benches take the slow corner's 569 and 681 ps and 0.11 ns, and the flow then gives 0.332 ns of pulse-width slack.

The margin is thin at slow. With the extracted capacitances scaled on the schematic (a scratch harness), the counter holds at slow with 1.3 times its wiring, but the phase paths do not: at 1.3 times phase 2 runs a full slot late and phase 3 never starts, because each phase waits for the previous phase's driver input. At 1.15 and 1.2 times the gap is about 79 ps. At 1.04 V at slow phase 3 is squeezed out the same way. A further margin would come from the phase paths or lighter state nets.

The image rejection that the rx bench prints beside its figures (no row holds it) fell with the drawn LO generator, from 36.5 to 25.2 dB at slow (signoff sim, rx bench at slow, schematic LO generator on commit 3c70d65 and the drawn one on the merge of commit b8e77f8). The mirrored placement leaves lob1 and lob3 on longer wires than lob0 and lob2, so the phases are no longer equal. Equal interlock wires would be the next change to the drawing.

For the fault lo_decoder_swap the patch changes both the schematic and layout/lo_gen.py (lob3 runs on along the lower ring track to phase 2's interlock, and lob1 stops at its side bar), and the build redraws and extracts. On the first drawing the faulted layout with the original schematic failed LVS, both patched passed it, and the lo bench at tt gave a gap of −64.7 ps.

Layout failures met:

- Two Via1 merged where an nMOS and a pMOS strip of one net met 60 nm apart in the channel (V1.a). Each net gets one via within 0.3 µm.
- A net with a single via left a Metal2 track under the minimum area (M2.d). Every track is at least 0.3 µm long.
- The keeper's clock switch at the outer end of the row stretched the clock net to 31.7 fF. Moving the long keepers outward brought it to 17 fF.
- On the first cut the state wiring shifted the phase widths from 261, 233, 262 and 245 ps to 264, 239, 268 and 221 ps at tt. The monitor's dummy loads and shorter state wires evened them.

## High-pass corner in the documents

The datasheet and the README quoted hpf_corner, the aux_path bench's natural frequency, as the corner of the high-pass in the receiver ("near 40 MHz", and a corner that "falls to 31 MHz" at fast). The aux_path bench drives one phase's high-pass at a time. The second shunt of each high-pass returns to vb, the node that the four aux stages share in aux_bias, and with one phase driven vb's impedance sits in series with R2, so the corner falls. In the receiver the TIA outputs drive the two high-passes of a pair in antiphase, vb carries no differential signal, and the corner that acts on a differential blocker lies higher.

Cause: the bench's single-phase drive was read as the receiver's. Fix: the row is labelled "one phase driven alone, worst phase", a sentence under the performance table says that a pair driven differentially has a higher corner, and the datasheet's opening and the README quote the specified band (a corner between the 20 and 80 MHz offsets) in place of a figure. No circuit, bench or limit changed. No bench of the project prints the corner under differential drive, so the documents give no figure for it.

## Time

The first whole CI run with the model, the register and the flow (bash .ci/run on a fresh clone of commit f0b19f5 beside the shared lock, HOME empty, CI=true) passed in 39 min 10 s, while other simulations shared the machine. The run of commit 018c3f0, with the machine otherwise idle, passed in 34 min 34 s: 1.5 minutes of pytest, layout, extraction and the core's sign-off, 32.2 minutes of the receiver's benches and 1.3 minutes of its three faults. The startup bench was the last to finish, about 30 minutes at fast, after the aux stages' keepers had added 24 devices to the extracted core. It now runs with reltol 1e-3. Its settle times moved from 395.58, 452.65 and 389.98 ns to 395.57, 452.68 and 390.02 ns (signoff sim, startup bench, each corner), and its runs took 10.3, 7.6 and 12 minutes with the three corners side by side.

The run of commit 7390cbd (bash .ci/run on a fresh clone beside the shared lock, HOME empty, CI=true, the machine otherwise idle), passed in 25 min 5 s, within the 30 minutes that the specification aims at: 38 s of pytest, about 40 s of layout, extraction and the core's sign-off, 22.9 minutes of the receiver's benches and 67 s of its three faults. Both configurations gave SIGNOFF PASS, with the same figures as the run of commit 018c3f0. The startup bench's three corners now finish by about 17 minutes into the receiver's benches, and the last to finish is the rx bench at fast, about 23 minutes in (file times in that run's build folder). After two changes to the model's benches (the two-tone measurement shared by the blocker and ctrl benches, and the model bench stopping its transients on a failure), the run of commit d4a66a0, set up the same way, passed in 21 min 41 s, with both configurations at SIGNOFF PASS and every figure in both values files equal to that of the run of commit 7390cbd. The receiver's benches took 19.7 minutes there.

### Run time of the receiver transients

On another idle machine of the same kind, CI of commit a8ce1b1 timed out on the rx bench, because each 200 ns receiver transient took 12 to 18 minutes there with about fifteen running side by side. We measured the transients' CPU time here with `/usr/bin/time` around `signoff sim ... rx --corner C --samples 0`, with other simulations on the machine:

| tree | corner | reltol 1e-4 | reltol 1e-3 |
|---|---|---|---|
| commit 9334090 | tt | 900 s (three transients) | 398 s |
| commit 9334090 | slow | | 396 s |
| commit 9334090 | fast | | 462 s |
| quarter-impedance core and shared input-side gate | fast | 927 s | not timed |

The step limit does not set the cost. With tstep and tmax at 20 ps in place of 10 ps the first transient at fast took as long (9.2 against 9.3 minutes of wall time), because the step control stays below 10 ps through the LO edges. The relative tolerance does: at 1e-3 each transient costs about 45% of its CPU time at 1e-4. Against 1e-4, the figures moved by at most 0.02 dB in gain, 0.01 dB in cancellation, 0.01 dB in compression, 0.02 dB in in-band loss and 0.05 dB in S11 at tt (commit 9334090) and at fast (quarter-impedance core):

| figure | tt, 1e-4 / 1e-3 | fast, 1e-4 / 1e-3 |
|---|---|---|
| gain_db | 26.282 / 26.294 | 23.683 / 23.663 |
| s11_820_db | −27.524 / −27.576 | −16.778 / −16.734 |
| s11_880_db | −20.872 / −20.888 | −14.180 / −14.142 |
| cancel_db | 11.659 / 11.649 | 12.579 / 12.592 |
| compression_db | 0.092 / 0.099 | 0.048 / 0.049 |
| inband_loss_db | −0.415 / −0.396 | 3.963 / 3.975 |

So the rx deck, and through it the model bench's two blocker transients, run at reltol 1e-3, as the startup bench already did, and so does the noise bench's running deck. The settling was kept at 150 ns. A run with the record from 50 ns (quarter-impedance core, reltol 1e-3) gave figures over windows ending at 100, 125, 150, 175 and 200 ns. At slow the gain and cancellation were within 0.02 dB from 125 ns on, but at fast the aux-on run still carried components near 0 to 13 MHz only 10 dB below the wanted tone at 125 ns, and the compression read 1.18, 0.04, −0.09 and 0.05 dB over those windows. What each run saves was already only the port, the four outputs and the supply current.

### CI time with the cheaper transients

bash .ci/run on a fresh clone of commit 056bf04 beside the shared lock, HOME empty, CI=true and a bare environment, with the machine otherwise idle, passed in 16 min 35 s: 93 s of pytest, the core's sign-off, and 13.3 minutes of the receiver's benches with 85 s of its three faults. Both configurations gave SIGNOFF PASS. A run of commit 615244e (the same circuit, before the model's saturating TIA), made while other simulations shared the machine, passed in 20 min 29 s. The time of each bench's longest corner in the run of commit 056bf04, from the file times of its run folder:

| bench | longest corner | time | time-out (minutes) |
|---|---|---|---|
| startup | fast | 787 s | 40 |
| rx | fast | 539 s | 27 |
| noise | fast | 263 s | 14 |
| model | slow | 212 s | 11 |
| ctrl | | 111 s | 6 |
| flow | | 67 s | 4 |
| lo | fast | 52 s | 3 |
| bias | fast | 17 s | 1 |
| stab | tt | 3 s | 1 |
| loop, tia_op, aux_path | | 7 s or less | 1 |

Each time-out is three times that time, rounded up to a whole minute. The startup bench at fast is now the last to finish. The run of commit 0041581, which sets these time-outs, passed in 16 min 18 s set up the same way, with every value equal to that of the run of commit 056bf04.

Before the model, a whole CI run (commit 9fd43a9) took 25 min 30 s, of which the startup bench at fast took 24 minutes. The first CI run of the first cut took 22 min 21 s (84 min of CPU time).

### CI time with three drawn blocks

bash .ci/run on a fresh clone of commit 95f0ad3 beside the shared lock, HOME empty, CI=true, with the machine otherwise idle, passed in 24 min 23 s. All four configurations gave SIGNOFF PASS: the core, the LO generator and the bias reference alone (DRC, LVS, extraction and their rows) and the receiver with the three blocks extracted (every row met at every corner, all three faults caught). The longest corner of each bench, from the file times of its run folder:

| bench | longest corner | time | time-out (minutes) |
|---|---|---|---|
| startup | fast | 1197 s | 40 |
| rx | fast | 843 s | 27 |
| noise | fast | 489 s | 14 |
| model | fast | 299 s | 11 |
| ctrl | | 118 s | 6 |
| lo_stop | | 106 s | 6 |
| flow | | 80 s | 4 |
| lo | | 53 s | 3 |
| lo_gen (LO generator alone) | fast | 21 s | 1 |
| aux_path (core alone) | fast | 7 s | 1 |
| bias (reference alone), stab, loop, tia_op | | 3 s or less | 1 |

The benches took longer than in the run of commit 056bf04 (startup 1197 against 787 s), because the extracted LO generator adds nodes to every receiver transient and the lo_stop bench and two more configurations share the machine. The time-outs were set at three times the earlier times and were not raised after this run, so the startup, rx, noise and model benches had about twice their CI time (raised since, below). The receiver's bias bench has no row since the 1 ms ramp moved to the reference's own configuration, so signoff does not run it in CI. `make crossings` still runs it.

The run of commit c928f15, which changes only the documents, the pending list's figures and the LO generator's layout picture, passed set up the same way in 27 min 9 s with SIGNOFF PASS on all four configurations.

### CI time on a slower machine

bash .ci/run on a fresh clone of commit 1c9266a (documents only against commit 33caa53) beside the shared lock, HOME empty, CI=true, with the machine otherwise idle, failed after 49 min: the core, the LO generator and the bias reference gave SIGNOFF PASS and the three faults were caught, but the rx bench at tt and fast, the startup bench at tt and fast, the noise bench and the model bench at fast ran out of time, so the receiver gave SIGNOFF FAIL. The benches that finished took two to three times as long as in the CI run of commit 95f0ad3 (lo 145 against 53 s, lo_stop 267 against 106 s, the LO generator alone 36 against 21 s), the rx bench at slow took 1480 s and the startup bench at slow 2233 s. One Python thread here counts to 2·10⁷ in 3.2 s alone and in 3.6 to 4.5 s with eight side by side, so the machine is slower per thread and not short of cores. The time-outs had been three times the runs of commit 056bf04, which left about twice the runs of commit 95f0ad3. signoff/isaro.toml now sets patience = 3, which multiplies every time-out by 3. No bench, row or limit changed.

The CI run of commit e6364ee, set up the same way on the same machine, passed in 57 min 12 s, with SIGNOFF PASS on all four configurations. Every figure of the performance table came out as in the CI run of commit 95f0ad3 at the table's precision (doc/tables/performance.py run on that run's build folder, then set back). The longest corner of each bench, from the file times of its run folder, against its time-out with patience = 3:

| bench | longest corner | time | time-out (minutes) |
|---|---|---|---|
| startup | fast | 2946 s | 120 |
| rx | fast | 2273 s | 81 |
| noise | fast | 1076 s | 42 |
| model | fast | 871 s | 33 |
| ctrl | | 323 s | 18 |
| lo_stop | fast | 240 s | 18 |
| flow | | 216 s | 12 |
| lo | fast | 141 s | 9 |

So each time-out is now 2.1 (rx) to 4.5 (lo_stop) times the run on this machine, less than the three times of the earlier rule for rx, noise, model and startup. The whole run misses the 30 minutes that the specification aims at on this machine; the startup bench at fast alone takes 49 minutes.
