# Brisk-Strip design review record

## 1. Findings and their cover

The plan was reviewed before any circuit existed, and a second set of cases was read against it
later. The table below gives each failing case, its severity, the change made, and the test, row or
recorded run that covers it. A finding whose cover is not built yet says so.

| finding | failing case | severity | change | covered by |
|---|---|---|---|---|
| R1 | Textbook MOS noise and the typical shaping time gave an ENC budget 20% low at ss_hot | high | budget rebuilt from the kit's noise factor at tt and ss_hot; feedback devices at large overdrive; decoupled references | row `enc` at every corner, with contributions by device printed by the noise bench; recorded run `make noise-cal` (one-device noise factors at tt and ss_hot) |
| R2 | The NMOS Krummenacher stack did not fit under IN at I_K = 40 nA | high | PMOS pair on a PMOS tail behind NMOS followers; only M4 sits under IN | row `pileup` with 20 nA; recorded headroom run (`make records`, `runs/headroom.txt`): Vds - Vdsat of every core device at rest and at the deepest point of a 100 fC hit, at every corner and the ff, 70 C, 1.7 V crossing, where M2 is 41 mV short at rest (design notes, Core, item 9; no row fails there: `runs/crossings.txt`) |
| R3 | A shaper sized for a step peaks at about 410 ns on the decaying CSA output | high | shaper time constants set from the measured CSA decay; a 4 fC hit in the function train | rows `peaking` and `function`; at the three crossings (`make crossings`, `runs/crossings.txt`) peaking is 380 to 617 ns, outside the row, and is listed in signoff/pending |
| R4 | A one-sided trim DAC left code 16 away from the global threshold | high | a fixed 16-LSB opposing source; bipolar range of about 4 sigma | the trim bench prints the code reached; the function bench prints the code reached at tt without mismatch; row `threshold_spread` |
| R5 | Leakage as an ngspice current source makes no noise in `.noise` | high | the sensor model carries 2qI_L through a reverse-biased diode copied into IN | pytest known-answer test of the sensor model at 27 C and 70 C; row `enc` |
| R6 | Noise-free transients hide coin-toss trim decisions and comparator chatter | medium | row kept noise-free as specified; hysteresis sized against SHOUT noise; "below" hit at 0.8 fC | recorded noisy-trim run (`make noisy-trim`, `runs/noisy_trim.txt`): eight searches each at n_inj 1 and 7 with a seeded noise current of the channel's ENC at IN give a code spread of 0.93 and 0.74 LSB (417 and 335 e-), against 135 e- noise-free; row `function` |
| R7 | Low-pass memory after 100 fC, cold start, unbonded ringing, leakage above I_K | low | no pseudo-resistor; slow loop bounded by the pile-up row | rows `pileup` and `startup`; the stability bench prints the unbonded phase margin (71 to 72 degrees); recorded run `runs/leakage.txt` (leakage 0 to 45 nA, 1.5 I_K: CSAOUT moves 6 mV, the 4 fC peak 0.03%) |
| S1 | Leakage unbalances the classic pair: at I_K = 30 nA and I_L = 20 nA CSAOUT rests 0.32 V below VREFK and M2's gate would need about -0.02 V | high | M2's current is compared with a fixed I_K/2 on an integrating node that drives M4, so the pair stays balanced at any leakage and M4 sinks I_K/2 + I_L; ENC budget redone with that current | row `gain_change`; the leak bench prints the CSAOUT baseline shift between 0 and 20 nA (-2.7 to -2.9 mV at tt over three mismatch samples) |
| S2 | A tail gate decoupled to VSS turns VDD ripple into input charge (about 210 e- per mV) | high | the PMOS tail's gate is decoupled to VDD; VREFK and the follower bias stay decoupled to VSS | project row `supply_rejection` (VDD ripple at SHOUT in electrons per mV, at most 100) at every corner; the planted fault `tail_gate_to_vss.patch`, the same slip, fails that row |
