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

RESULTS_TABLE

## Ports

| port | direction | description |
|---|---|---|
| rf_in | analog in | RF input, 50 Ω, DC-coupled to the LNTA's nMOS gate at its self-bias level; place a DC block of 1 nF or more in front |
| clk_in | in | 3.2 GHz CMOS clock, four times the LO |
| bb_ip, bb_in | analog out | I baseband, I = v(bb_ip) − v(bb_in) |
| bb_qp, bb_qn | analog out | Q baseband, Q = v(bb_qp) − v(bb_qn) |
| aux_en | static in | 1 turns the aux path on (default 1) |
| gm_code[1:0] | static in | aux Gm code (default 2) |
| cap_code[1:0] | static in | high-pass capacitor code (default 2) |
| vdd, vss | supply | 1.08 to 1.32 V |

An RF tone at f_LO + Δf appears in I + jQ at +Δf. Each output is meant to drive about 1 pF.

## Set-up and commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which the test command prints.

The main job, the rx bench at tt, prints the gain, S11, cancellation and supply current:

    signoff sim signoff/isaro.toml rx --corner tt

The tests run pytest and then the whole sign-off:

    bash .ci/run        # installs numpy and pytest, then calls: make test

`make gmid` sweeps sg13_lv_nmos and sg13_lv_pmos at the three corners into `build/gmid/`, and `make sizing` prints each sized device's width from those tables with its figures at the three corners.

## Benches

| bench | what it runs | figures |
|---|---|---|
| rx | three 150 ns transients of the whole receiver: the wanted tone alone, then with the −25 dBm blocker with the aux on and off | gain_db, s11_820_db, s11_880_db, cancel_db, compression_db, inband_loss_db, idd_ma |
| loop | .ac of both TIAs with the core, switches off, aux on against off | suppression_db, loop_gain_80 |
| stab | Tian's method on the TIA pair (differential and common mode, aux off and on) and on the LNTA | aux_pm_deg, tia_pm_deg, lnta_pm_deg, cm_loop_gain_db |
| startup | 1 µs from a 100 ns supply ramp with the clock running | settle_ns |
| bias | the reference alone from a 1 ms supply ramp with no clock, from zero current | iref_ua, gmr, vsw_v |
| lo | the LO generator driving the switch quad | freq_mhz, gap_ps, ron_ohm, vox_max_v |
| noise | two .noise runs with the switches frozen in phase 0, an estimate | nf_db |
| tia_op | one TIA pair alone | zt_dm_ohm, zt_cm_ohm, tia_pole_mhz |

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a file; isaro_rx.spice is the top level |
| benches/ | ngspice decks of the benches |
| sizing/ | gm/ID sweep and the sizing script |
| isaro/ | measurement code: raw files, coherent tones, S11, rx figures, worst-of |
| tests/ | pytest cases; inputs written here are in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
