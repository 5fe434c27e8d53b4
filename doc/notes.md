# Design notes

## LNTA, first cut

The LNTA (spice/lnta.spice) was sized for 5 mA and an inverter gm of 73 mS with gm/ID of 8 on each device at L = 0.13 µm. A hand ngspice run of the LNTA alone at tt, with 100 µA into its mirror, a 50 Ω source and a 70 Ω load through cc standing in for the mixer, gave 4.8 mA, a summed gm of 70 mS (37 mS nMOS, 33 mS pMOS), but an input impedance of 88 Ω (S11 about −5.6 dB at 800 MHz) and 2.1 from port to output instead of 4.

Two faults were met. The shunt resistor was first written with a segment length of 141 µm and three bends, taken as the whole length, so it came out near 1 kΩ and Rin was 184 Ω. The kit's rsil length is per segment, so the total is (b + 1) l; it is now 35 µm a segment. The remaining miss is open: with 70 mS and a 250 Ω shunt, the loaded gain still falls short, which points at the output conductance (4.3 mS from the two devices) and the gate capacitance (130 fF plus Miller) at 800 MHz. The next cut takes a longer pMOS or a lower rsh, chosen from an .ac run with the real mixer load.

## Raw files in the tests

The raw reader's real-file case first used raw files committed under tests/cases/. Raw files are waveforms, which the project does not commit, so the test now runs the RC case deck in ngspice at test time and reads its binary and ascii output.

## Time

No CI wall time or rx transient CPU time is recorded yet, because no rx bench exists.
