# ISARO

ISARO is a blocker-tolerant receiver front-end for the sub-2 GHz band on IHP SG13G2, with every device an sg13_lv MOS at 1.2 V. An inverter LNTA with resistive shunt feedback turns the RF input into a current, a 25% four-phase passive switch mixer moves it to baseband, and inverter-based I and Q TIAs turn it into voltage. A band-limited aux path per phase (a two-pole rsil and cap_cmim high-pass into an inverter Gm) feeds each TIA input from the opposite output. Above its 40 MHz corner it lowers the baseband impedance, and through the mixer's transparency it also lowers an out-of-band blocker at the LNTA output.

```
           cin         lnta             cc            core                                  tia_i / tia_q
 rf_in ──||──●──[inverter]──●──||── rf_mix ──┬─ sw0 ── x0 ──●─────────────────────[A]── y0
   50 Ω      └──── rsh ─────┘                ├─ sw1 ── x1   ▲ aux0 ◄── hpf0 ◄── y2      (RF ‖ CF, CM control)
                                             ├─ sw2 ── x2   ▲ aux2 ◄── hpf2 ◄── y0 ─[A]─ y2
 clk_in 3.2 GHz ── [lo_gen ÷4, 25%] ─ lo0..3 └─ sw3 ── x3   (x1, x3 alike with y3, y1)      y1, y3
```

## Status and results

The design is at its start. Only the LNTA has a first transistor cut, and no bench of the specification exists yet, so there is no figure of the receiver to report. Every row of the specification stands open in `signoff/pending`, together with each block, bench, model, logic, layout and planted fault not built yet.

| figure | value | corner | source |
|---|---|---|---|
| LNTA supply current | 4.8 mA | tt | schematic, hand ngspice run of the LNTA alone (doc/notes.md, LNTA) |
| LNTA input impedance | 88 Ω at 800 MHz (S11 −5.6 dB) | tt | schematic, same run |
| LNTA output over port voltage | 2.1 at 800 MHz | tt | schematic, same run |

## Set-up and commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending list.

The main job, the rx bench at tt, does not exist yet; when it lands it runs as

    signoff sim signoff/isaro.toml rx --corner tt

The tests run pytest and then the whole sign-off, printing the pending list:

    bash .ci/run        # installs numpy and pytest, then calls: make test

`make gmid` sweeps sg13_lv_nmos and sg13_lv_pmos at the three corners into `build/gmid/` (generated, not committed).

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a file |
| sizing/ | gm/ID sweep generator |
| isaro/ | measurement code: raw files, coherent tones, S11, rx figures, worst-of |
| tests/ | pytest cases; inputs written here are in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
