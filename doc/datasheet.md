# ISARO receiver front-end

ISARO is a blocker-tolerant receiver front-end for the sub-2 GHz band on IHP SG13G2, built from sg13_lv MOS at 1.2 V with the kit's rsil resistors and cap_cmim capacitors. It takes a 50 Ω RF input and a 3.2 GHz clock and gives I and Q baseband voltages around an 800 MHz LO. An inverter LNTA with resistive shunt feedback turns the RF input into a current, a four-phase passive switch mixer with 25% LO phases moves it to baseband, and two inverter-based TIAs turn it into voltage.

A band-limited aux path per phase feeds each TIA input from the opposite output through a two-pole high-pass with its corner between the 20 and 80 MHz offsets and an inverter Gm. Above the corner it lowers the baseband impedance, and because the passive mixer is transparent, it also lowers an out-of-band blocker at the LNTA output. At the default code a blocker 80 MHz from the LO is 8.6 to 12.5 dB weaker at baseband with the aux path on than with it off, while the wanted signal 20 MHz from the LO changes by 1.3 dB or less at tt and slow and loses 3.9 dB at fast, where the high-pass corner is lowest (rx and aux_path benches, drawn blocks extracted, CI run of commit 95f0ad3).

```
                       lnta             cc            core (drawn)                          tia_i / tia_q
 rf_in ──────●──[inverter]──●──||── rf_mix ──┬─ sw0 ── x0 ──●─────────────────────[A]── y0  = bb_ip
   50 Ω      └──── rsh ─────┘                ├─ sw1 ── x1   ▲ aux0 ◄── hpf0 ◄── y2      (RF ‖ CF, CM control)
                                             ├─ sw2 ── x2   ▲ aux2 ◄── hpf2 ◄── y0 ─[A]─ y2  = bb_in
 clk_in 3.2 GHz ── [lo_gen ÷4, 25%] ─ lo0..3 └─ sw3 ── x3   (x1, x3 alike with y3, y1)      y3, y1 = bb_qp, bb_qn
                          gates AC-coupled, biased by [bias]   [bias]: constant-gm reference for every inverter

 sclk, sdi, cs_n, rst_n ── [isaro_ctrl] ── aux_en, gm_code[1:0], cap_code[1:0]   lo_mon ── lo_clk
```

## Pins

The analog receiver is the subcircuit isaro_rx (spice/isaro_rx.spice). Its static pins are driven by the configuration register isaro_ctrl (rtl/isaro_ctrl.sv).

| pin | block | type | direction | range and use |
|---|---|---|---|---|
| rf_in | isaro_rx | analog | in | RF input, 50 Ω, DC-coupled to the LNTA's nMOS gate at its self-bias level. Place a DC block of 100 to 470 pF in front of it. 100 pF is 2 Ω at 800 MHz, and the start-up time is given for 470 pF. |
| clk_in | isaro_rx | CMOS clock | in | 3.2 GHz, rail to rail, four times the LO |
| bb_ip, bb_in | isaro_rx | analog | out | I baseband, I = v(bb_ip) − v(bb_in), each output loaded by about 1 pF |
| bb_qp, bb_qn | isaro_rx | analog | out | Q baseband, Q = v(bb_qp) − v(bb_qn) |
| aux_en | isaro_rx | static logic | in | 1 turns the aux path on |
| gm_code1, gm_code0 | isaro_rx | static logic | in | aux Gm code |
| cap_code1, cap_code0 | isaro_rx | static logic | in | high-pass capacitor code |
| lo_mon | isaro_rx | CMOS clock | out | LO monitor, a buffered 50% state of the divider at 800 MHz, for the register's lo_clk only. It drives one standard-cell input and a short wire. |
| vdd, vss | isaro_rx | supply | | 1.08 to 1.32 V |
| rst_n | isaro_ctrl | logic | in | asynchronous reset, active low |
| sclk | isaro_ctrl | logic | in | serial clock, up to 50 MHz, data taken on the rising edge |
| sdi | isaro_ctrl | logic | in | serial data, MSB first |
| cs_n | isaro_ctrl | logic | in | frame select, active low |
| lo_clk | isaro_ctrl | logic | in | from the receiver's lo_mon (800 MHz, 50%), used only to tell that the LO runs |
| aux_en, gm_code[1:0], cap_code[1:0] | isaro_ctrl | logic | out | to the receiver's static pins of the same name |

An RF tone at f_LO + Δf appears in I + jQ at +Δf, so Q lags I by 90°. Gains are given from the RF port voltage (between the 50 Ω source and the DC block) to the differential baseband voltage.

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V, 1.2 V typical |
| temperature | −20 to 85 °C |
| clock | 3.2 GHz, so an LO of 800 MHz |
| RF source | 50 Ω through a DC block of 100 to 470 pF |
| baseband load | about 1 pF on each output |
| code | aux on, gm code 2, capacitor code 2 (the reset value of the register) |

The three sign-off corners are tt (typical MOS, 1.2 V, 27 °C, typical passives), slow (ss, 1.08 V, −20 °C, lowest R and C, so the highest high-pass corner) and fast (ff, 1.32 V, 85 °C, highest R and C, so the lowest corner and the highest loop gain).

## Configuration register

A frame is cs_n low and five rising edges of sclk with sdi MSB first. The register takes the word on the fifth bit. A frame of fewer than five bits writes nothing, and bits after the fifth are ignored until cs_n rises.

| bit | field | reset | effect |
|---|---|---|---|
| 4 | aux_en | 1 | aux path on |
| 3:2 | gm_code | 2 | aux Gm, binary-weighted slices |
| 1:0 | cap_code | 2 | first series capacitor of each high-pass |

With the LO stopped the switch quad leaves the TIA inputs unloaded, and the aux loop's differential phase margin falls to 41.5, 49.2 and 35.8° at tt, slow and fast (stab bench, aux_lo_stopped_pm_deg, extracted core, CI run of commit 95f0ad3), below the 45° that the loop needs at tt and fast. The register therefore holds its aux_en output low after reset until eight cycles of lo_clk have passed, whatever the register bit says. The sequence is armed by reset only, so before the LO is stopped, either write aux_en to 0 or assert rst_n, and release it once the clock runs again.

The register is 20 flip-flops. Through the kit's stock OpenROAD flow it routes with no violation and keeps positive setup, hold and minimum-pulse-width slack at the slow and fast Liberty corners with a 5% derate, with lo_clk constrained as the LO monitor's waveform (flow rows below).

## Performance

Each row of the specification at each corner. The receiver's analog rows run with every block as transistors: the three drawn blocks (the core with the switch quad, high-pass networks and aux stages, the LO generator and the bias reference) extracted with capacitance only, and the LNTA and TIAs as schematics with estimated wire loads. The column "simulated" says so. The rows lo_gen_nonoverlap and bias_startup judge the LO generator and the reference alone, each in a configuration of its own. The mismatch row gives the worst of 20 samples at slow. model_agreement compares the real-number model's blocker improvement with that of the transistors at the same corner, both from the model bench.

<!-- performance table, written by doc/tables/performance.py -->
| row | figure | limit | tt | slow | fast | simulated |
|---|---|---|---|---|---|---|
| function_typical | blocker cancellation at 80 MHz offset, aux on against off | ≥ 6 dB | 11.1 dB |  |  | drawn blocks extracted |
| cancellation | the same at every corner | ≥ 6 dB | 11.1 dB | 8.6 dB | 12.5 dB | drawn blocks extracted |
| gain | conversion gain at 20 MHz offset | ≥ 22 dB | 26.0 dB | 23.9 dB | 23.7 dB | drawn blocks extracted |
| s11_820 | S11 at 820 MHz, LO running | ≤ −7 dB | −28.7 dB | −18.0 dB | −16.8 dB | drawn blocks extracted |
| s11_880 | S11 at 880 MHz, LO running | ≤ −7 dB | −21.0 dB | −20.4 dB | −14.2 dB | drawn blocks extracted |
| blocker_tolerance | gain lost to the −25 dBm blocker | ≤ 1 dB | 0.06 dB | 0.10 dB | 0.05 dB | drawn blocks extracted |
| supply_current | supply current, LO generator included | ≤ 22 mA | 16.4 mA |  |  | drawn blocks extracted |
| mismatch | 80 MHz suppression of the aux loop, worst of 20 mismatch samples | ≥ 4 dB |  | 6.25 dB |  | drawn blocks extracted |
| loop_suppression | 80 MHz suppression of the aux loop, nominal | ≥ 6 dB | 9.4 dB | 6.6 dB | 11.1 dB | drawn blocks extracted |
| loop_phase_margin | aux loop phase margin, smaller of DM and CM | ≥ 45° | 72.4° | 82.9° | 67.1° | drawn blocks extracted |
| tia_phase_margin | TIA phase margin, aux off | ≥ 45° | 102.5° | 102.7° | 102.9° | drawn blocks extracted |
| lnta_phase_margin | LNTA phase margin | ≥ 45° | 158.4° | 155.6° | 154.0° | drawn blocks extracted |
| startup | supply ramp to every self-biased node settled | ≤ 500 ns | 248 ns | 341 ns | 354 ns | drawn blocks extracted |
| bias_startup | reference current after a 1 ms ramp, no clock, reference alone | 40 to 60 µA | 49.3 µA | 50.8 µA | 48.1 µA | extracted |
| lo_frequency | LO frequency | 799.5 to 800.5 MHz | 799.99 MHz | 799.98 MHz | 799.99 MHz | drawn blocks extracted |
| lo_nonoverlap | LO gap between phases | ≥ 0 ps | 34.6 ps | 57.6 ps | 24.4 ps | drawn blocks extracted |
| lo_gen_nonoverlap | LO gap between phases, LO generator alone | ≥ 0 ps | 35.7 ps | 61.5 ps | 24.6 ps | extracted |
| lo_stop_phase_changes_high | LO phase changes in 2 µs with the clock stopped high | 0 | 0 | 0 | 0 | drawn blocks extracted |
| lo_stop_phase_changes_low | LO phase changes in 2 µs with the clock stopped low | 0 | 0 | 0 | 0 | drawn blocks extracted |
| lo_stop_current_high | LO generator current, clock stopped high | ≤ 20 µA | 0.03 µA | 0.00 µA | 0.99 µA | drawn blocks extracted |
| lo_stop_current_low | LO generator current, clock stopped low | ≤ 20 µA | 0.02 µA | 0.00 µA | 0.98 µA | drawn blocks extracted |
| tia_cm_transimpedance | TIA common-mode transimpedance, 40 to 200 MHz | ≤ 200 Ω | 74.3 Ω | 70.8 Ω | 78.4 Ω | schematic |
| hpf_corner | high-pass natural frequency, one phase driven alone, worst phase | 20 to 80 MHz | 42.4 MHz | 58.9 MHz | 30.8 MHz | extracted |
| model_agreement | blocker improvement, model against transistors | ≤ 1.5 dB | 0.10 dB | 0.15 dB | 0.25 dB | model against the extracted blocks |
| ctrl_bench | failed checks of the register's bench | 0 | 0 |  |  | model and RTL |
| ctrl_reset | outputs unknown after reset | 0 | 0 |  |  | RTL |
| flow_setup_slack | register's worst setup slack, 5% derate | ≥ 0 ns | 0.768 ns |  |  | routed, slow and fast |
| flow_hold_slack | register's worst hold slack, 5% derate | ≥ 0 ns | 0.115 ns |  |  | routed, slow and fast |
| flow_pulse_width | register's worst minimum-pulse-width slack, lo_clk from lo_mon | ≥ 0 ns | 0.332 ns |  |  | routed, slow and fast |
| flow_violations | register's routing violations | 0 | 0 |  |  | routed |
| inband_loss | wanted gain lost by turning the aux on (stretch) | ≤ 1 dB | 0.08 dB | −1.31 dB | 3.93 dB | drawn blocks extracted |
| noise_figure | noise figure, .noise estimate (stretch) | ≤ 8 dB | 12.6 dB | 15.2 dB | 11.0 dB | drawn blocks extracted |

| blocker improvement at 80 MHz | tt | slow | fast |
|---|---|---|---|
| model | 11.03 dB | 8.47 dB | 12.29 dB |
| transistors | 11.13 dB | 8.62 dB | 12.54 dB |

Figures from the CI run of commit 95f0ad3.
<!-- end of performance table -->

hpf_corner drives one phase at a time, so the shared vb node adds to the second shunt. With a pair driven differentially, as the TIA outputs drive it, the corner lies higher.

The two stretch rows gate nothing. The in-band change misses at fast, where the wcs passives put the high-pass corner at its lowest, closest to the wanted offset. A two-pole passive high-pass cannot hold the cancellation at slow and 1 dB of in-band change at fast over the corners' RC spread (doc/notes.md, In-band change). The noise figure misses at every corner, because the aux path's high-pass, gate feeds and devices add their noise at the TIA input in band. With the aux path off the same estimate is 7.7, 10.4 and 6.4 dB at tt, slow and fast (noise bench with `--at aux=0`, extracted core, signoff sim on commit 615244e). ngspice has no periodic noise analysis, so the figure is an estimate: the .noise of the frozen phase 0 gives the baseband noise current, which is referred to the source through the conversion gain and baseband transimpedance of receiver transients with the LO running.

## Supply current by block

From `make currents` (benches/currents.sp, each block on its own supply, LO running, default code, the three drawn blocks extracted), run on commit 95f0ad3 before its CI run. The totals equal the rx bench's supply current at slow (15.14 mA in both).

| block | tt (mA) | slow (mA) | fast (mA) |
|---|---|---|---|
| bias reference | 0.11 | 0.09 | 0.10 |
| LNTA | 5.10 | 4.37 | 5.78 |
| LO generator | 2.75 | 2.39 | 3.18 |
| core (four aux stages and their bias) | 2.20 | 2.16 | 2.23 |
| TIAs, I and Q, with common-mode control | 6.27 | 6.14 | 6.36 |
| total | 16.43 | 15.14 | 17.65 |

## Codes

From `make codes` (the loop bench at each code, extracted core, run on commit 615244e). The loop bench feeds both TIAs and the four aux paths through the mixer's baseband source impedance and compares the aux path on and off. suppression is at 80 MHz, loop gain is |L| at 80 MHz, and in-band is the change at 20 MHz (negative when the gain rises). Each sweep keeps the other code at 2.

| code | suppression tt | slow | fast | loop gain tt | slow | fast | in-band tt | slow | fast |
|---|---|---|---|---|---|---|---|---|---|
| gm 0 | 7.3 dB | 5.0 dB | 8.7 dB | 1.38 | 0.93 | 1.73 | −0.48 dB | −0.74 dB | 1.59 dB |
| gm 1 | 8.4 dB | 5.9 dB | 10.0 dB | 1.71 | 1.14 | 2.18 | −0.38 dB | −0.89 dB | 2.36 dB |
| gm 2 (default) | 9.4 dB | 6.7 dB | 11.1 dB | 2.03 | 1.34 | 2.60 | −0.20 dB | −1.02 dB | 3.13 dB |
| gm 3 | 10.2 dB | 7.3 dB | 12.0 dB | 2.33 | 1.52 | 3.00 | 0.04 dB | −1.13 dB | 3.86 dB |
| cap 0 | 5.4 dB | 2.8 dB | 7.6 dB | 1.05 | 0.62 | 1.50 | −0.59 dB | −0.19 dB | −0.25 dB |
| cap 1 | 8.2 dB | 5.3 dB | 10.1 dB | 1.68 | 1.06 | 2.24 | −0.80 dB | −0.72 dB | 1.30 dB |
| cap 2 (default) | 9.4 dB | 6.7 dB | 11.1 dB | 2.03 | 1.34 | 2.60 | −0.20 dB | −1.02 dB | 3.13 dB |
| cap 3 | 10.1 dB | 7.5 dB | 11.6 dB | 2.24 | 1.51 | 2.80 | 0.69 dB | −1.08 dB | 4.50 dB |

A higher gm code raises the loop gain by 13 to 26% a step. A higher capacitor code lowers the high-pass corner, which raises the suppression and the in-band change together. Its steps are uneven (the first series capacitor is 1.27, 2.74, 4.23 and 5.70 pF), and codes 0 and 1 give less than 6 dB of suppression at slow. A lower capacitor code is the way to trade suppression for in-band flatness at the fast corner.

## Curves

Gain against offset from the real-number model alone, aux on and off, at the default code, on the parameters that the model bench extracted at tt on commit 615244e with the current model, the same as in the CI run of commit 056bf04 (`make model-sweep`, doc/plots/gain_vs_offset.py, tests/cases/model_tt.params). The model bench compares the model with the transistors on the extracted core at each corner: the blocker improvement within 0.23 dB, the 20 MHz gain within 0.16 dB and the in-band change with the blocker present within 0.41 dB (model bench, CI run of commit 056bf04, doc/notes.md, Model).

![Gain against offset, model](plots/gain_vs_offset.png)

Baseband transimpedance of the loop bench at tt with the core extracted, aux on and off (`make plots`, doc/plots/transimpedance.py).

![Baseband transimpedance with the aux path on and off](plots/transimpedance.png)

The drawn core (`make plots`, doc/plots/core_layout.py): the switch quad on top in common centroid, the aux stages in columns 0, 2, 1, 3 with their high-pass networks below, and the aux bias with its decoupling at the right. It is 263 × 462 µm and passes DRC and LVS in `signoff run signoff/core.toml`. The high-pass caps and the aux gate caps run at four times their former area, which makes the columns tall.

![Layout of the drawn core](plots/core_layout.png)

The drawn LO generator (`make plots`, doc/plots/lo_gen_layout.py): the counter row on the axis with the clock buffer at its centre and the two flip-flops mirrored about it, and one phase cell placed four times, mirrored, above and below. It is 16,552 µm² (LVS figure, CI run of commit 95f0ad3) and passes DRC and LVS in `signoff run signoff/lo_gen.toml`.

![Layout of the drawn LO generator](plots/lo_gen_layout.png)

The drawn bias reference (`make plots`, doc/plots/bias_layout.py): the interdigitated nMOS mirror row with dummies, the pMOS row in ABBA order above it, the segmented rsil with dummy segments, and the 3 pF switch-gate decoupling at the right. It is 96 × 48 µm (4,564 µm² as the LVS figure of the CI run of commit 95f0ad3) and passes DRC and LVS in `signoff run signoff/bias.toml`.

![Layout of the drawn bias reference](plots/bias_layout.png)
