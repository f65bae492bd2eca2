Brisk-Strip design review record
================================

1. Findings and their cover
---------------------------

The plan was reviewed before any circuit existed, a second set of cases was read against it later,
and a review of the first landing (the whole channel on the schematic) added the cases L1 to L8.
The table below gives each failing case, its severity, the change made, and the test, row or
recorded run that covers it. A finding whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - change
     - covered by
   * - R1
     - Textbook MOS noise and the typical shaping time gave an ENC budget 20% low at ss_hot
     - high
     - budget rebuilt from the kit's noise factor at tt and ss_hot; feedback devices at large overdrive; decoupled references
     - row ``enc`` at every corner, with contributions by device printed by the noise bench; recorded run ``make noise-cal`` (one-device noise factors at tt and ss_hot)
   * - R2
     - The NMOS Krummenacher stack did not fit under IN at I_K = 40 nA
     - high
     - PMOS pair on a PMOS tail behind NMOS followers; only M4 sits under IN
     - row ``pileup`` with 20 nA; recorded headroom run (``make records``, ``runs/headroom.txt``): Vds - Vdsat of every core device at rest and at the deepest point of a 100 fC hit, at every corner and the ff, 70 C, 1.7 V crossing, where M2 is 41 mV short at rest (design notes, Core, item 9; no row fails there: ``runs/crossings.txt``)
   * - R3
     - A shaper sized for a step peaks at about 410 ns on the decaying CSA output
     - high
     - shaper time constants set from the measured CSA decay; a 4 fC hit in the function train
     - rows ``peaking`` and ``function``; at the three crossings (``make crossings``, ``runs/crossings.txt``) peaking is 381 to 624 ns on the extracted core, outside the row, and is listed in signoff/pending, as is the project row ``peaking_corners``
   * - R4
     - A one-sided trim DAC left code 16 away from the global threshold
     - high
     - a fixed 16-LSB opposing source; bipolar range of about 4 sigma
     - the trim bench prints the code reached; the function bench prints the code reached at tt without mismatch; row ``threshold_spread``
   * - R5
     - Leakage as an ngspice current source makes no noise in ``.noise``
     - high
     - the sensor model carries 2qI_L through a reverse-biased diode copied into IN
     - pytest known-answer test of the sensor model at 27 C and 70 C; row ``enc``
   * - R6
     - Noise-free transients hide coin-toss trim decisions and comparator chatter
     - medium
     - row kept noise-free as specified; hysteresis sized against SHOUT noise; "below" hit at 0.8 fC
     - recorded noisy-trim run (``make noisy-trim``, ``runs/noisy_trim.txt``): eight searches each at n_inj 1 and 7 with a seeded noise current of the channel's ENC at IN give a code spread of 1.17 and 0.35 LSB (551 and 167 e-) on the extracted core, against 138 e- noise-free; row ``function``
   * - R7
     - Low-pass memory after 100 fC, cold start, unbonded ringing, leakage above I_K
     - low
     - no pseudo-resistor; slow loop bounded by the pile-up row
     - rows ``pileup`` and ``startup``; the stability bench prints the unbonded phase margin (74 to 75 degrees on the extracted core); recorded run ``runs/leakage.txt`` (leakage 0 to 45 nA, 1.5 I_K: CSAOUT moves 6 mV, the 4 fC peak 0.03%)
   * - S1
     - Leakage unbalances the classic pair: at I_K = 30 nA and I_L = 20 nA CSAOUT rests 0.32 V below VREFK and M2's gate would need about -0.02 V
     - high
     - M2's current is compared with a fixed I_K/2 on an integrating node that drives M4, so the pair stays balanced at any leakage and M4 sinks I_K/2 + I_L; ENC budget redone with that current
     - row ``gain_change``; the leak bench prints the CSAOUT baseline shift between 0 and 20 nA (-2.7 to -2.9 mV at tt over three mismatch samples)
   * - S2
     - A tail gate decoupled to VSS turns VDD ripple into input charge (about 210 e- per mV)
     - high
     - the PMOS tail's gate is decoupled to VDD; VREFK and the follower bias stay decoupled to VSS
     - project row ``supply_rejection`` (VDD ripple at SHOUT in electrons per mV, at most 100) at every corner; the planted fault ``tail_gate_to_vss.patch``, the same slip, fails that row
   * - L1
     - The rows ``function`` and ``gain_change`` carry mismatch samples and had no corner list, so they ran at typical alone: CI never ran the whole channel with its logic at a slow or fast corner
     - high
     - the lock lists tt, ss_hot, ss_cold and ff_cold with three samples each; met without a design change
     - rows ``function`` (0 wrong outcomes in every run) and ``gain_change`` (at most 0.15%, ss_cold), extracted core
   * - L2
     - ENC integrated up to 200 MHz read 1 to 3% low: the shaper's output stage leaves a white floor at SHOUT that adds about 84 e- in quadrature above 200 MHz at tt
     - medium
     - the noise bench writes the spectrum from 10 Hz to 10 GHz and integrates all of it; it fails unless the last octave moves ENC by less than 1%, and prints that move
     - row ``enc`` with the figures ``doubling_e_pct`` and ``doubling0_e_pct`` printed by the noise bench; design notes, section 3, item 10
   * - L3
     - A 4 fC hit peaks at about 620 ns at ss_hot, 590 ns at ss_cold and 383 ns at ff_cold (res_high_po and MIM corners), outside 450 to 550 ns; only the crossings were listed
     - medium
     - none yet: the shaper's time constants are not adjustable
     - project row ``peaking_corners`` at every corner with three samples, listed in signoff/pending with its figures
   * - L4
     - The trim's second to fifth test pulses started from a baseline 1.1 mV (0.8 LSB) above the first at tt, because 6 us after TP's fall the shaper was still in the -2 fC step's undershoot
     - medium
     - the logic waits 20 us after each test pulse
     - project row ``trim_baseline`` (at most 0.1 LSB at every corner; 0.055 LSB at worst, ss_hot); the logic's Icarus bench checks that TP stays low at least 20 us between pulses
   * - L5
     - The recorded noisy trim spread the code by 417 e- with one injection per step and 335 e- with seven, against 250 e-; the noise-free locked row reads 135 e-
     - medium
     - seven injections now spread by 167 e- since the trim waits for a settled baseline (L4); for one injection per step, none yet (a counted 50% point on the last bits)
     - listed in signoff/pending (551 e- with one injection per step); recorded run ``make noisy-trim``
   * - L6
     - The Krummenacher slow loop (INTEG, M4, IN, CSAOUT, follower, pair) had no stability figure
     - medium
     - a bench that breaks the loop at M4's gate with the charge amplifier's loop closed, on the extracted core; no circuit change needed
     - project row ``slow_loop_stability`` (at least 60 degrees; 86 to 87 degrees at every corner)
   * - L7
     - The model was compared with the transistors on isolated peaks only, while count loss depends on the 20% undershoot that follows every pulse
     - medium
     - the model bench prints both undershoot depths after a 4 fC hit and their difference; the model needed no change
     - project row ``model_undershoot`` (at most 3 points of the peak; 0.65 to 0.77 at every corner)
   * - L8
     - Read as a new user would, the README opened its set-up with two test commands and gave the main job, ``make``, last
     - low
     - ``make`` is the main job (installs what is missing, then runs the channel at typical) and ``make test`` the tests, which CI runs
     - README, section 3; ``.ci/run`` calls ``make test``
