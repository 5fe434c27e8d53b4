# ISARO

ISARO is a blocker-tolerant receiver front-end for the sub-2 GHz band on IHP SG13G2, with every device an sg13_lv MOS at 1.2 V. An inverter LNTA with resistive shunt feedback turns the RF input into a current, a 25% four-phase passive switch mixer moves it to baseband, and inverter-based I and Q TIAs turn it into voltage. A band-limited aux path per phase (a two-pole rsil and cap_cmim high-pass into an inverter Gm) feeds each TIA input from the opposite output. Above its 40 MHz corner it lowers the baseband impedance, and through the mixer's transparency it also lowers an out-of-band blocker at the LNTA output.

```
                       lnta             cc            core                                  tia_i / tia_q
 rf_in ──────●──[inverter]──●──||── rf_mix ──┬─ sw0 ── x0 ──●─────────────────────[A]── y0
   50 Ω      └──── rsh ─────┘                ├─ sw1 ── x1   ▲ aux0 ◄── hpf0 ◄── y2      (RF ‖ CF, CM control)
                                             ├─ sw2 ── x2   ▲ aux2 ◄── hpf2 ◄── y0 ─[A]─ y2
 clk_in 3.2 GHz ── [lo_gen ÷4, 25%] ─ lo0..3 └─ sw3 ── x3   (x1, x3 alike with y3, y1)      y1, y3
                          gates AC-coupled, biased by [bias]   [bias]: constant-gm reference for every inverter
```

## Results

Every figure below is from the sign-off run in CI (`bash .ci/run` on a fresh clone of commit 9fd43a9 with the shared lock beside it, 25.5 minutes on eight cores) at the three locked corners: tt (1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, bcs passives) and fast (ff, 1.32 V, 85 °C, wcs passives). The drawn core (switch quad, high-pass networks and aux stages) passes DRC and LVS in `signoff run signoff/core.toml`, and every bench that holds it simulates it extracted, with capacitance only. The bias, LNTA, LO generator and TIAs are schematics with estimated wire loads. The last column says which. The sign-off tool's own table labels the receiver's rows "schematic", because those four blocks have no layout. The model, the configuration register and its flow are still open in `signoff/pending`.

| figure | limit | tt | slow | fast | bench | core |
|---|---|---|---|---|---|---|
| blocker cancellation at 80 MHz offset, aux on against off | ≥ 6 dB | 11.7 dB | 8.7 dB | 13.2 dB | rx | extracted |
| conversion gain at 20 MHz offset | ≥ 22 dB | 26.3 dB | 23.6 dB | 24.2 dB | rx | extracted |
| S11 at 820 MHz | ≤ −7 dB | −27.5 dB | −18.0 dB | −16.9 dB | rx | extracted |
| S11 at 880 MHz | ≤ −7 dB | −20.9 dB | −20.0 dB | −14.3 dB | rx | extracted |
| gain lost to the −25 dBm blocker | ≤ 1 dB | 0.10 dB | 0.13 dB | 0.05 dB | rx | extracted |
| supply current | ≤ 22 mA at tt | 15.3 mA | 14.2 mA | 16.3 mA | rx | extracted |
| in-band loss from the aux path (stretch) | ≤ 1 dB | −0.40 dB | −1.16 dB | 2.95 dB, missed | rx | extracted |
| 80 MHz suppression, 20 mismatch samples | ≥ 4 dB | | 6.65 dB worst | | loop | extracted |
| 80 MHz suppression, nominal | ≥ 6 dB (own row) | 10.1 dB | 6.9 dB | 12.0 dB | loop | extracted |
| aux loop phase margin, smaller of DM and CM | ≥ 45° | 69.2° | 76.4° | 66.6° | stab | extracted |
| aux loop DM margin with the LO stopped (no row) | see below | 36.7° | 43.8° | 34.4° | stab | extracted |
| TIA phase margin, aux off | ≥ 45° | 99.3° | 99.4° | 99.9° | stab | extracted |
| LNTA phase margin | ≥ 45° | 158.4° | 155.6° | 154.0° | stab | extracted |
| start-up, 100 ns supply ramp to every node settled | ≤ 500 ns | 396 ns | 453 ns | 390 ns | startup | extracted |
| reference current after a 1 ms ramp, no clock | 40 to 60 µA (own row) | 49.4 µA | 51.2 µA | 47.9 µA | bias | none |
| LO frequency | 799.5 to 800.5 MHz | 800.00 MHz | 799.99 MHz | 800.00 MHz | lo | extracted |
| LO gap, smaller of half supply and switch turn-on | ≥ 0 ps | 37.2 ps | 57.5 ps | 26.7 ps | lo | extracted |
| TIA common-mode transimpedance, 40 to 200 MHz | ≤ 200 Ω (own row) | 68.3 Ω | 64.7 Ω | 72.3 Ω | tia_op | none |
| high-pass corner, natural frequency, worst phase | 20 to 80 MHz | 41.7 MHz | 59.9 MHz | 29.7 MHz | aux_path | extracted |
| noise figure, .noise estimate with phase 0 frozen (stretch) | ≤ 8 dB | 22.3 dB, missed | 23.5 dB, missed | 21.5 dB, missed | noise | extracted |

With the LO stopped the switch quad leaves the TIA inputs unloaded, and the aux loop's differential margin falls below the 45° that the specification sets for the loop. The aux path must therefore be enabled only while the LO runs (aux_en low until the clock is up). The configuration register that will sequence this is not built yet.

The supply current at slow and fast is printed by the rx bench but judged at tt only. The plot below is the baseband transimpedance of the loop bench at tt with the core extracted, with the aux path on and off, made by `make plots` (doc/plots/transimpedance.py, from the commit above). The aux path leaves the wanted offset nearly alone and takes about 10 dB off the blocker offset.

![Baseband transimpedance with the aux path on and off](doc/plots/transimpedance.png)

The drawn core, from `make plots` (doc/plots/core_layout.py): the switch quad on top in common centroid, the aux stages in columns 0, 2, 1, 3 with their high-pass networks below, and the aux bias with the vb decap at the right. It is 263 × 248 µm.

![Layout of the drawn core](doc/plots/core_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| rf_in | analog in | RF input, 50 Ω, DC-coupled to the LNTA's nMOS gate at its self-bias level; place a DC block of 100 to 470 pF in front (start-up is given for 470 pF, and a larger one charges more slowly through the port) |
| clk_in | in | 3.2 GHz CMOS clock, four times the LO |
| bb_ip, bb_in | analog out | I baseband, I = v(bb_ip) − v(bb_in) |
| bb_qp, bb_qn | analog out | Q baseband, Q = v(bb_qp) − v(bb_qn) |
| aux_en | static in | 1 turns the aux path on (default 1) |
| gm_code[1:0] | static in | aux Gm code (default 2) |
| cap_code[1:0] | static in | high-pass capacitor code (default 2) |
| vdd, vss | supply | 1.08 to 1.32 V |

An RF tone at f_LO + Δf appears in I + jQ at +Δf. Each output is meant to drive about 1 pF.

## Set-up and commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, Python 3.11 with numpy and pytest (and matplotlib for `make plots`), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which the test command prints.

The receiver benches simulate the drawn core extracted. `make extract` draws it (`make layout`, build/gds/core.gds), extracts it and writes the netlist that they use. The main job, the rx bench at tt, then prints the gain, S11, cancellation and supply current:

    make extract
    signoff sim signoff/isaro.toml rx --corner tt

The tests run pytest, then the whole sign-off of the drawn core (signoff/core.toml: DRC, LVS, extraction and the high-pass corner) and of the receiver (signoff/isaro.toml):

    bash .ci/run        # installs what it needs, then calls: make test

`make gmid` sweeps sg13_lv_nmos and sg13_lv_pmos at the three corners into `build/gmid/`, and `make sizing` prints each sized device's width from those tables with its figures at the three corners. `make crossings` and `make capcodes` run the short benches at the crossings of the supply and temperature ranges and at every capacitor code, outside CI. Their results are kept in doc/notes.md.

## Benches

| bench | what it runs | figures |
|---|---|---|
| rx | three 200 ns transients of the whole receiver, each recorded over its last 50 ns: the wanted tone alone, then with the −25 dBm blocker with the aux on and off | gain_db, s11_820_db, s11_880_db, cancel_db, compression_db, inband_loss_db, idd_ma |
| loop | .ac of both TIAs with the core, switches off, aux on against off | suppression_db, loop_gain_80 |
| stab | Tian's method on the TIA pair (differential and common mode, aux off and on, and the aux on with the LO stopped) and on the LNTA | aux_pm_deg, tia_pm_deg, lnta_pm_deg, cm_loop_gain_db, aux_lo_stopped_pm_deg |
| startup | 1 µs from a 100 ns supply ramp with the clock running and a 470 pF DC block, with every bias node, split gate and output common mode banded on its mean over an LO period | settle_ns |
| bias | the reference alone from a 1 ms supply ramp with no clock, from zero current | iref_ua, gmr, vsw_v |
| lo | the LO generator driving the core, with the bias block, LNTA and TIAs around it | freq_mhz, gap_ps, ron_ohm, vox_max_v, vsw_v, vch_v |
| noise | two .noise runs with the switches frozen in phase 0, an estimate | nf_db |
| tia_op | one TIA pair alone | zt_dm_ohm, zt_cm_ohm, tia_pole_mhz |
| aux_path | the drawn core alone (signoff/core.toml), each phase's high-pass and aux stage in .ac from a TIA-like source into a TIA-like load | corner_mhz |

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a file; isaro_rx.spice is the top level |
| layout/ | the drawn core: one KLayout script a part, core.py to assemble them, and the reduction of the extracted netlist |
| benches/ | ngspice decks of the benches |
| sizing/ | gm/ID sweep and the sizing script |
| isaro/ | measurement code: raw files, coherent tones, S11, rx figures, worst-of |
| tests/ | pytest cases; inputs written here are in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
