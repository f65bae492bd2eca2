Brisk-Strip design review record
================================

1. Findings and their cover
---------------------------

The plan was reviewed before any circuit existed, a second set of cases was read against it later,
and a review of the first landing (the whole channel on the schematic) added the cases L1 to L8 (L9
came from a later reading of the datasheet). A review of the drawn core added D1 to D9, and a review
of the plan for the peaking setting and the channel column P1 to P5. Figures are from the sign-off
run on the extracted core and shaper with the other blocks from their schematics, at the die's
peaking code, unless another run is named.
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
     - rows ``peaking`` and ``function``; project row ``peaking_corners`` at every corner at the die's peaking code (P3); at the three crossings (``make crossings``, ``runs/crossings.txt``) peaking is 491 to 520 ns at their codes, against 381 to 624 ns before the peaking setting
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
     - recorded noisy-trim run (``make noisy-trim``, ``runs/noisy_trim.txt``): eight searches each at n_inj 1 and 7 with a seeded noise current of the channel's ENC at IN give a code spread of 1.17 and 0.35 LSB (551 and 167 e-) on one die of the extracted core with the shaper's schematic, recorded before the peaking setting, against 138 e- noise-free over 20 mismatch samples in the sign-off run of that time (140.9 e- in the present one); row ``function``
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
     - the peaking setting: both shaper resistors scale with a 4-bit code set per die from its passives (P1 to P4)
     - project row ``peaking_corners`` at every corner with three samples, met at the die's code; the function bench prints the peaking at the reset code beside it
   * - L4
     - The trim's second to fifth test pulses started from a baseline 1.1 mV (0.8 LSB) above the first at tt, because 6 us after TP's fall the shaper was still in the -2 fC step's undershoot
     - medium
     - the logic waits 20 us after each test pulse
     - project row ``trim_baseline`` (at most 0.1 LSB at every corner; 0.055 LSB at worst, ss_hot); the logic's Icarus bench checks that TP stays low at least 20 us between pulses
   * - L5
     - The recorded noisy trim spread the code by 417 e- with one injection per step and 335 e- with seven, against 250 e-; the noise-free locked row reads 135 e-
     - medium
     - in the recorded run (before the peaking setting and the drawn shaper), seven injections spread one die's eight searches by 167 e- since the trim waits for a settled baseline (L4); over dies seven do not meet 250 e- either; for one injection per step, none yet (a counted 50% point on the last bits)
     - listed in signoff/pending (not met at one injection per step or at seven; 551 e- with one on that die); recorded run ``make noisy-trim``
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
   * - L9
     - The datasheet said seven injections per step meet 250 e- with noise, from one die's eight searches
     - medium
     - datasheet sections 3.3 and 6 corrected; no circuit change
     - signoff/pending, row ``noisy_trim_spread``
   * - D1
     - The pair's pieces XM2a XM2b XM1b XM1a over XM1d XM1c XM2c XM2d put the two drain pieces 63 um apart, so the centres of M1 and M2 weighted by stack position are about 24 um apart; no dummies end the pair, follower or S1/S2 rows, and the well enclosure differs (0.6 against 1.6 um)
     - medium
     - the pieces ordered by stack position in both rows (M1a M2a M2b M1b over M2c M1c M1d M2d), one TAIL well with equal enclosure of every piece, dummies at the ends of the pair, follower, S1/S2 and mirror rows; weighted by each piece's share of the channel voltage at tt, the centres of M1 and M2 lie 1.7 um apart (43.9 um in the first drawing with the same weights) and the drain pieces 2.0 um apart
     - the redrawn core (``layout/krummenacher.tcl``, datasheet section 5.2); ``signoff run signoff/core.toml`` (DRC, LVS with the dummies dropped, extraction); every channel row on the extracted core and shaper
   * - D2
     - The res_high_po array has no end dummies, and the strips setting the fold mirror (XRPD) and NCASC (XRNC) stand alone
     - low
     - one array on a 1.17 um pitch: dummy, 16 XRPF strips, XRPD, 17 XRPF strips, XRNC, dummy; the shaper's R1, Rf and filter arrays also end in dummy strips
     - the redrawn core (``layout/csa.tcl``, datasheet section 5.2); LVS of ``signoff/core.toml`` and ``signoff/shaper.toml`` with the shorted dummies dropped
   * - D3
     - Metal4 density 1.3% and metal5 empty over Cf and IN, with no fill block: chip fill or a metal5 bus would couple into IN
     - medium
     - a metal5 VSS shield of 1,762 um2 over Cf, the input device and IN's wiring, and fill blocks over the matched groups of the core and the shaper; metal5 density 3.5%, metal4 1.2%
     - the redrawn core (``layout/core.tcl``, datasheet section 5.2); the shield is in the extraction that every channel row simulates (IN to VSS 51.6 fF)
   * - D4
     - All eight ports sit inside the core, so it cannot be placed in a channel column, and the FB to CSAOUT tie must cross IN
     - medium
     - the core and the shaper drawn for a 100 um column with their signal ports on their ends: IN at the sensor end, FB and CSAOUT side by side at the shaper end (x 26 and 29 um), where the shaper's CSAOUT enters; the bias block's slot kept beside the core
     - ``signoff run signoff/column.toml``: DRC and LVS of the core and shaper abutted, and the row ``column_phase_margin`` (74.8 to 75.7 degrees unbonded, the drawn shaper as the load); the blocks not drawn yet are listed in signoff/pending (``column_blocks``)
   * - D5
     - With the logic's comparator input tied low the search walks to code 0 and the function row still read 0 wrong outcomes: the nearest hits (0.8 and 3 fC) accept codes from about 0 to 27
     - high
     - hits at 0.85 and 1.15 of the corner's own test charge Cinj x VTP, computed in the deck from the kit's MIM parameters (1.64 fC at cap low, 2.43 fC at cap high); every hit is judged against that charge
     - rows ``function_typical`` and ``function`` at every corner; recorded run ``make broken-comparator`` (``runs/broken_comparator.txt``): with the input tied low the search ends at code 0 and the row reads 1 wrong outcome at tt (the 0.85 hit fires)
   * - D6
     - The pile-up figure is the net of a raised baseline (+1.36% at tt) and a peak 0.26% low from its own baseline, so one can hide the other
     - low
     - the row keeps the net, which the comparator sees; the bench prints both parts
     - the pile-up bench prints ``baseline_shift_pct`` and ``peak_shift_pct`` beside ``deviation_pct`` at every corner (+1.26% and -0.25% at tt)
   * - D7
     - The core's phase-margin row repeated the channel's stability probe on the same loop
     - low
     - the core's row takes the unbonded input (no strip capacitance or leakage, the 60 fF wire at IN), bound 60 degrees
     - row ``core_phase_margin`` in ``signoff/core.toml``: 73.98, 73.86 and 74.47 degrees at tt, ss_hot and ff_cold
   * - D8
     - A pending row stood on a trap that was wrong (the generator's w), and the MIM extraction row gave the whole wire capacitance as the artefact
     - low
     - ``known_traps_width`` left signoff/pending; ``mim_extraction`` now gives 7.14 fF of Cf's 7.56 fF and 43.9 fF of CSAOUT's 53.7 fF as the metal3 to metal4 overlap
     - signoff/pending
   * - D9
     - The model's open-loop fit took a typed 1.2 pF load and set the amplifier's upper limit to VDD
     - low
     - the open-loop run loads CSAOUT with the simulated shaper and comparator (the fitted bandwidth at tt went from 417 to 696 MHz) and fits the upper limit from CSAOUT's plateau with IN pulled 0.3 V low (1.775 V at tt)
     - rows ``model_agreement``, ``inl_model`` and ``model_undershoot``; tests of the limit fit in ``tests/test_model.py``; the planted fault ``input_wire_unit.patch`` still fails ``model_agreement``
   * - P1
     - Peaking switches sized to 1% of each segment are about 10 um wide, and with gates tied to the supply they couple VDD ripple into SUM by Cg/Cf, about 30 to 60 e- per mV at ss_cold
     - medium
     - switches sized against the whole string (R1: four NMOS of 10.5/0.15, 268 ohm each at ss_hot, under 0.2% of R1 together; Rf: transmission gates of 1.75 and 3.5 um, 1.6 kohm each at 0.7 V and ss_hot); gates and the gates' PMOS wells on a level filtered from VDD by 1 Mohm and 6.8 pF
     - project row ``supply_rejection`` at every corner at the die's code; recorded mode run ``make modes`` (``runs/modes.txt``): 61.3 to 68.4 e- per mV over all 16 codes at tt; design notes, section 7, item 3
   * - P2
     - A code chosen per corner at that corner's temperature hides the +-2.5% that res_high_po's temperature coefficient moves the peaking from 0 to 70 C
     - medium
     - one code per die, chosen for 27 C from the die's passives (the code table); steps of at most 4.5% of the default
     - project row ``peaking_code`` (the table's code against a search nearest 500 ns at 27 C on the core and shaper, within one step at every corner); project row ``peaking_corners`` at 0 and 70 C; ``runs/modes.txt`` (steps 1.86 to 4.63% at tt on the extracted core and shaper; the largest misses 4.5%, listed in signoff/pending)
   * - P3
     - With every row at the default code, ss_hot keeps 622 ns and no row runs the code a die would get
     - high
     - every bench includes the code table (``benches/die_code.spice``) and runs at the die's code; the start-up bench at the register's reset code
     - every row of the channel; project row ``peaking_corners`` (450 to 550 ns at every corner, three samples); the function bench prints the peaking at the reset code beside it; ``make crossings`` (491 to 520 ns at the three crossings)
   * - P4
     - Choosing the code from SHOUT needs a monitor the column does not have, and a probe on SHOUT moves the shaper's output pole
     - medium
     - the code comes from the wafer's process-control figures of res_high_po sheet resistance and MIM capacitance by a table (datasheet, section 3.4); a replica RC counted by the logic is left for later
     - the code table in the datasheet and ``benches/die_code.spice``; project row ``peaking_code``
   * - P5
     - Abutted columns share their rails, so nothing enters from a long edge, and TP runs the column's length past IN: 0.01 fF from TP to IN is 0.9% of the test charge
     - medium
     - rails on both long edges shared with the neighbours (VDD on metal1 and metal2, VSS on metal5 over it); metal3 tracks in a corridor that every block keeps free, the common lines on fixed tracks and each channel's own lines between VSS shields, TP the farthest from the interior
     - the extracted column (``signoff run signoff/column.toml``): no capacitance found from TP to IN, FB, INTEG or SUM; IKRUM, the only own line near them, is the Krummenacher mirror's decoupled gate line inside the core (6 aF to IN); datasheet section 5.1
