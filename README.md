# ISARO

ISARO is a blocker-tolerant receiver front-end for the sub-2 GHz band on IHP SG13G2, with every device an sg13_lv MOS at 1.2 V. An inverter LNTA with resistive shunt feedback turns the RF input into a current, a 25% four-phase passive switch mixer moves it to baseband, and inverter-based I and Q TIAs turn it into voltage. A band-limited aux path per phase (a two-pole rsil and cap_cmim high-pass into an inverter Gm) feeds each TIA input from the opposite output. Above its corner it lowers the baseband impedance, and through the mixer's transparency it also lowers an out-of-band blocker at the LNTA output.

```
                       lnta             cc            core                                  tia_i / tia_q
 rf_in ──────●──[inverter]──●──||── rf_mix ──┬─ sw0 ── x0 ──●─────────────────────[A]── y0
   50 Ω      └──── rsh ─────┘                ├─ sw1 ── x1   ▲ aux0 ◄── hpf0 ◄── y2      (RF ‖ CF, CM control)
                                             ├─ sw2 ── x2   ▲ aux2 ◄── hpf2 ◄── y0 ─[A]─ y2
 clk_in 3.2 GHz ── [lo_gen ÷4, 25%] ─ lo0..3 └─ sw3 ── x3   (x1, x3 alike with y3, y1)      y1, y3
                          gates AC-coupled, biased by [bias]   [bias]: constant-gm reference for every inverter
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions, the configuration register, every row of the specification at the three corners with the run that made it, the supply current by block, what each code does and the main curves. Three blocks are drawn: the core (switch quad, high-pass networks and aux stages), the LO generator and the bias reference. Each passes DRC and LVS in a configuration of its own, and the receiver's benches simulate the drawn blocks extracted; the LNTA and TIAs are schematics. A real-number SystemVerilog model (model/isaro_model.sv) follows the transistors' blocker improvement within 0.3 dB, and their 20 MHz gain and in-band change within 0.5 dB, at every corner (model bench, model against the rx transients with the drawn blocks extracted, CI run of commit 95f0ad3), and a small configuration register (rtl/isaro_ctrl.sv) drives the static pins and goes through the kit's stock OpenROAD flow.

## Pins

The receiver is the subcircuit isaro_rx (spice/isaro_rx.spice), and the configuration register isaro_ctrl (rtl/isaro_ctrl.sv) drives its static pins. The datasheet gives each pin's range.

| pin | direction | use |
|---|---|---|
| rf_in | in | RF input, 50 Ω, through a DC block of 100 to 470 pF |
| clk_in | in | 3.2 GHz clock, rail to rail |
| bb_ip, bb_in, bb_qp, bb_qn | out | I and Q baseband, each output loaded by about 1 pF |
| aux_en, gm_code0, gm_code1, cap_code0, cap_code1 | in | static pins from isaro_ctrl |
| lo_mon | out | LO monitor, 800 MHz, about 50%, to isaro_ctrl's lo_clk only |
| vdd, vss | supply | 1.08 to 1.32 V |

## Set-up and commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, Verilator, Icarus Verilog, OpenROAD and Yosys with the kit's OpenROAD flow scripts in `$FLOW_HOME`, Python 3.11, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which the test command prints.

The main job, the rx bench at tt on the extracted blocks, installs the Python packages that it needs (requirements.txt), draws and extracts the blocks, then prints the gain, S11, cancellation and supply current:

    make rx

The tests run pytest, then the whole sign-off of each drawn block alone (signoff/core.toml, signoff/lo_gen.toml and signoff/bias.toml: DRC, LVS, extraction and the block's own row) and of the receiver, model and register (signoff/isaro.toml):

    bash .ci/run        # installs what it needs, then calls: make test

Outside CI, `make model-sweep` runs the model alone for the gain against offset, `make codes` and `make currents` make the datasheet's code and current tables, `make plots` draws its curves, `make crossings` and `make capcodes` run the short benches at the crossings of the supply and temperature ranges and at every capacitor code, and `make gmid` and `make sizing` sweep the devices and print each sized width. Their results are kept in doc/notes.md and the datasheet.

## Benches

| bench | what it runs | figures |
|---|---|---|
| rx | three 200 ns transients of the whole receiver, each recorded over its last 50 ns: the wanted tone alone, then with the −25 dBm blocker with the aux on and off | gain_db, s11_820_db, s11_880_db, cancel_db, compression_db, inband_loss_db, idd_ma |
| loop | .ac of both TIAs with the core, switches off, aux on against off | suppression_db, loop_gain_80 |
| stab | Tian's method on the TIA pair (differential and common mode, aux off and on, and the aux on with the LO stopped) and on the LNTA | aux_pm_deg, tia_pm_deg, lnta_pm_deg, cm_loop_gain_db, aux_lo_stopped_pm_deg |
| startup | 1 µs from a 100 ns supply ramp with the clock running and a 470 pF DC block, with every bias node, split gate and output common mode banded on its mean over an LO period | settle_ns |
| bias | the reference from a 100 ns supply ramp with no clock, at the crossings only (no row) | iref_op_ua, iref_fast_ua, settle_fast_ns |
| lo | the LO generator driving the core, with the bias block, LNTA and TIAs around it and lo_mon into the register's clock input | freq_mhz, gap_ps, ron_ohm, vox_max_v, vsw_v, vch_v, mon_duty, mon_high_ps, mon_low_ps, mon_tr_ps, mon_tf_ps |
| lo_stop | eight LO generators with the quad's gate networks, the clock stopped high in four and low in four after 24 to 27 cycles, for 2 µs | phase_changes_high, phase_changes_low, idd_stop_high_ua, idd_stop_low_ua |
| noise | command bench (isaro.noise): .noise with the switches frozen in phase 0 for the baseband noise current, referred to the source through the conversion gain and baseband transimpedance of two receiver transients with the LO running, an estimate | nf_db, gain_db, gain_implied_db |
| tia_op | one TIA pair alone | zt_dm_ohm, zt_cm_ohm, tia_pole_mhz |
| aux_path | the drawn core alone (signoff/core.toml), each phase's high-pass and aux stage in .ac from a TIA-like source into a TIA-like load | corner_mhz |
| lo_gen | the LO generator alone (signoff/lo_gen.toml), from the 3.2 GHz clock through 50 Ω with 30 ps edges into four gate networks like the quad's | gap_ps, freq_mhz, idd_ma |
| bias | the reference alone (signoff/bias.toml) from a 1 ms supply ramp with no clock and its receiving loads | iref_ua, gmr, vsw_v |
| model | command bench (isaro.model_bench): five block decks in benches/model give the model's parameters, the model runs in Verilator, and the rx bench's aux-on and aux-off transients run beside them | agreement_db, improvement_model_db, improvement_transistors_db, gain_model_db, gain_transistors_db, inband_loss_model_db, inband_loss_transistors_db |
| ctrl | command bench (benches/ctrl.sh): the register's Verilator bench around the model, then its Icarus reset test, both with lo_clk at the LO monitor's high and low times | failures, reset_unknowns |
| flow | command bench (flow/run.sh): the register through the stock flow, timed at the slow and fast Liberty corners with a 5% derate and lo_clk at the LO monitor's waveform | setup_slack_ns, hold_slack_ns, pulse_width_slack_ns, route_violations |

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a file; isaro_rx.spice is the top level |
| layout/ | the drawn blocks: core.py with one KLayout script a part, lo_gen.py, bias.py, and the reduction of the extracted netlists |
| benches/ | ngspice decks of the benches |
| sizing/ | gm/ID sweep and the sizing script |
| isaro/ | measurement code: raw files, coherent tones, S11, rx figures, worst-of, the noise referral and the model bench |
| model/ | the real-number model, its Verilator benches and their build script |
| rtl/ | the configuration register |
| flow/ | the register's OpenROAD flow configuration and script |
| tests/ | pytest cases; inputs written here are in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, plots and tables with their generators |
