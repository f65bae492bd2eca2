# Brisk-Strip design notes

Each entry is a design failure met while building the channel, with its cause and the fix. The
figures name the run that showed them; "scratch" marks a block-level run outside the project's
benches. Figures before the core was drawn are from the schematic; section 6 and later entries say
whether they come from the schematic or the extracted core.

## 0. ENC budget from the kit's noise

The budget was rebuilt from a `.noise` of one device each at its planned bias before the core was
sized (`make noise-cal`, results in `runs/device_noise.txt`). The drain current noise of each
Krummenacher device, as a multiple of 2qI, is given below for 100 kHz to 1 MHz.

| device | bias | tt, 27 C | ss, 70 C |
|---|---|---|---|
| M1 (pair), lvt pfet 0.42/80 | 15 nA | 0.38 | 0.43 |
| M4 (sink), lvt nfet 0.42/120 | 35 nA | 0.53 | 0.58 |
| tail, lvt pfet 1/60 | 30 nA | 0.40 | 0.45 |

The input device is an nfet_01v8_lvt of 600/0.5 at about 300 uA. Its white noise is 1.9 nV/rtHz
with a 1/f corner near 16 kHz, where the plain nfet_01v8 of the same size has its corner near 2 MHz
and would add about 190 e- of 1/f noise alone.

Because the pair is held balanced, M1 carries I_K/2 = 15 nA and M4 carries I_K/2 + I_L = 35 nA at
20 nA of leakage, against 5 nA and 25 nA in the classic network. The Krummenacher devices together
are therefore a little larger than the sensor's own shot noise. The noise bench prints the
contributions by device (`brisk.post_noise`). At 20 nA and the final sizes they were these on the
schematic, in electrons, with the stacked pieces of a device summed, before the noise band was
widened (section 3, item 10) and the core drawn.

| source | tt | ss_hot |
|---|---|---|
| sensor leakage, 2qI_L | 329 | 367 |
| M4, leakage sink | 260 | 286 |
| M1, pair half on IN | 142 | 156 |
| shaper differentiator resistor (kT/C1) | 119 | 138 |
| input device | 113 | 116 |
| shaper feedback resistor | 66 | 77 |
| Krummenacher tail | 59 | 71 |
| CSA NMOS load | 48 | 50 |
| total (noise bench, up to 200 MHz) | 495 | 550 |
| total, 10 Hz to 10 GHz, schematic | 503 | 560 |
| total, 10 Hz to 10 GHz, extracted core | 511 | 569 |

The last two rows come from `make compare`. The extracted core adds about 8 e- at tt and 9 e- at
ss_hot. Its gain is 4 to 6% lower (datasheet, section 4.2), about what the 7.6 fF that the
extraction puts across Cf accounts for (5% of 150 fF). The limit is 600 e- at every corner. The levers left are a
degenerated M4 (the largest device term) and a larger differentiator capacitor, which loads the
charge amplifier. At zero leakage the total is 359 e- at tt and 401 e- at ss_hot with the
extracted core, against the 350 e- stretch row. At the die's peaking code (section 7) ss_hot runs
at code 1, about 0.82 of the default time constants, and its ENC falls to 533 e- (395 e- at zero
leakage); tt stays at code 6 with 498 e- (sign-off run, extracted core).

## 1. Core (charge amplifier and Krummenacher feedback)

1. **No headroom for the PMOS tail, pair and fold source.** The plain pfet_01v8 has a threshold of
   about 1.0 V at the sizes used (0.42/20 and 4 to 8/1), which left the tail and pair in triode.
   The tail, pair, fold source and cascode were moved to pfet_01v8_lvt (threshold about 0.47 V).
2. **Open-loop gain of 59 dB** with a 0.5 um cascode and 1 um fold source, short of the 70 dB that
   keeps the charge loss under 2%. Both were lengthened (16/2), which gave 78 dB (scratch, tt).
3. **PMOS cascode in triode.** Its bias diode was too weak and held PCASC at 0.09 V. It was resized.
4. **Model failure at ss, 70 C.** The nfet_01v8 at w = 0.42, l = 20 stops ngspice with a negative
   Pclm at ss, 70 C. The IKRUM diode, mirror and I_K/2 sink units were made nfet_01v8_lvt.
5. **The balanced pair raises the Krummenacher noise.** With the pair held at I_K/2 each, M1 carries
   15 nA and M4 carries I_K/2 + I_L = 35 nA, against 5 nA and 25 nA in the classic network. The ENC
   budget was redone with these currents.
6. **Supply rejection of 1619 e- per mV of VDD ripple** (supply rejection bench, tt). The PMOS
   cascode gate line made the fold node follow VDD, and the input device's gate-drain capacitance
   carried that into IN as charge; the fold source, whose gate line followed VDD at only 0.99, added
   28 nA per mV. An NMOS cascode on the input device, with its own filtered gate line decoupled to
   VSS, and degeneration of the fold source by matched res_high_po strips fixed it: 56 e- per mV
   at tt, 70 at worst.
7. **Decoupling capacitors that were not there.** A plain pfet used as a capacitor at 0.8 V of
   gate voltage sits in depletion and gave 9 pF instead of about 30; low-Vt devices, inverted at
   that voltage, are used instead. Triode filter devices with their wells on VDD coupled VDD into
   NMOS lines through the well, so each well is tied to its own line.
8. **Phase margin of 51 degrees** at a 37 MHz crossover once the channel's bias gave the charge
   amplifier its full current (stability bench, tt). The fold-node pole sat near 14 MHz. The input
   cascode takes the input's drain capacitance off the fold node, the PMOS cascode is shorter, and
   a 1 pF MIM on CSAOUT sets the crossover near 16 MHz: 86 degrees at every corner, 71 unbonded.
9. **Pile-up of 3.07% at ss_hot** (pile-up bench). M2's drain (the integrator node, one M4 gate
   voltage) was within 6 mV of the pair's saturation limit at rest, and went into triode during the
   100 fC hit, which slowed the discharge. Low-Vt followers raise the pair's gates by about 0.1 V,
   and a wider tail keeps its own saturation under the higher tail node: 0.94% at ss_hot, and at
   least 94 mV of headroom at rest for every core device at ss_hot (`runs/headroom.txt`). At the
   crossing of ff transistors, low passives, 70 C and 1.7 V, M2's drain end is still 41 mV short of
   saturation at rest, which makes the integrator slightly leaky. It is not mended: every binding
   row's bench except peaking meets its limit at the three crossings (`runs/crossings.txt`), and
   peaking misses there because of the shaper's passives (Shaper, comparator and trim DAC, item 9).
10. **The integrator's overshoot after a large hit** is about the hit's own charge on C_int, sunk by
   M4 over the slow time constant (60 to 80 us). Its effect on a 10 fC hit 30 us later is within
   the pile-up row at every corner; a cold start swings CSAOUT rail to rail for about a millisecond
   before it settles (start-up bench: 1.3 ms at tt, 2.9 ms at ss_cold).

## 2. Bias

1. **Every bias current collapsed.** The supply current read 129 uA instead of about 640 uA
   (power bench, tt). The bias block's gate filter was a PMOS pass device with its gate on VSS,
   between nodes near 0.5 V, where it is off: the mirrored gates floated to 0.71 V. It is now an
   NMOS in triode with its gate on VDD.
2. **VREFK at 1.34 V** from two stacked nfet_01v8 diodes (operating point, tt), so CSAOUT rested
   near 1.29 V and the fold lost headroom. The stack is now two nfet_01v8_lvt diodes of W/L = 8
   near weak inversion: 1.02 V at tt, 1.06 V at 0 C and 0.96 V at 70 C (scratch).
3. **No operating point at ss.** Every node went to NaN at ss_hot and ss_cold (power bench). The
   plain nfet_01v8 at 0.42/20 and 0.42/10, used as triode filter devices, fails the kit's model
   at ss. They are nfet_01v8_lvt now.

## 3. Shaper, comparator and trim DAC

1. **Shaper amplifier tail in triode** (124 uA instead of 150). The plain PMOS needs about 1.1 to
   1.26 V of source-gate voltage. The input pair became pfet_01v8_lvt and the source units 8/1.
2. **Shaper slow and high in gain** (524 ns, 24 mV/fC, scratch). The 4 Mohm feedback resistor's
   substrate capacitance, about 180 fF, lags like a distributed RC of about 0.9 us. It was split
   into twelve pieces, so that the simulation sees it distributed, and the values were retuned.
3. **Shaper noise of 207 e-** (scratch), half of it 1/f of a 3/0.5 NMOS mirror load. The load became
   6/4, which leaves a 4 mV systematic offset of SHOUT below VREF.
4. **Comparator hysteresis of 54 mV and 80 ns delay** with cross-coupled loads at 1.5 times the
   diodes. The ratio was cut to about 1.12 and the tail raised to 60 uA: 14 mV and 45 ns at tt.
5. **Comparator offset sigma of 2.57 mV** (eight tt_mm seeds). The pair was enlarged to 90 um2 and the
   loads to 12 um2: 1.75 mV.
6. **Trim DAC code 16 at -2.7 mV and not monotonic from 15 to 16.** Bits scaled by width suffered the
   kit's narrow-width effect (the 1-LSB device was about 60% strong). Each bit is now a count of
   identical 2/8 units, and the 16-LSB sink is made of copies of the reference diode.
7. **Peaking at 528 ns** (function bench, tt) once the core's decay had become 4.5 us and CSAOUT
   carried 1 pF more. Both shaper resistors were shortened by 9%: 489 ns at tt, and the ENC at
   ss_hot fell from 564 to 550 e-.
8. **Comparator delay over 50 ns at 0.9 V input common mode at both ss corners** (scratch: 51.7 and
   54.4 ns). At the operating common mode, near 0.7 V, it is 49 ns at ss_hot. Not yet mended; the
   architecture's target, not a locked row.
9. **Peaking outside 450 to 550 ns at the crossings** (`make crossings`, function bench): 379.7 ns
   at ss_hot_lowrc, 403.7 ns at ff_hot and 617 ns at ff_cold_highrc, against 488.8 ns at tt
   (schematic, before the core was drawn). The shaper's time constants are products of
   res_high_po and MIM values, so they follow the passives' corners, and the crossings combine
   both extremes. A trimmed or replica-tuned shaper resistor would hold them. It is not built, and
   the case is listed in signoff/pending.
10. **ENC read 1 to 3% low** with the noise bench's band cut at 200 MHz: 495 e- at tt against 503 e-
    over 10 Hz to 10 GHz (noise bench, schematic). The shaper's output devices M5 and M6, with the
    comparator's input pair and tail behind them, leave a white floor at SHOUT above the shaper
    amplifier's loop bandwidth. It adds about 84 e- in quadrature above 200 MHz at tt (scratch run
    of the same deck from 200 MHz to 10 GHz) and rolls off near 2 GHz, where SHOUT's load
    capacitance takes it. Each octave adds under 1% on its way there, so the bench now integrates
    the whole spectrum, 10 Hz to 10 GHz, and fails unless the last octave moves ENC by less than 1%
    (it prints that move as doubling_e_pct, 0.04% at tt).

11. **Peaking outside 450 to 550 ns at the locked slow and fast corners:** 618.5 to 622.0 ns at
    ss_hot, 589.1 to 592.7 ns at ss_cold and 382.1 to 385.0 ns at ff_cold, against 490.3 to
    493.5 ns at tt (function bench, three mismatch samples a corner, extracted core). The cause is
    that of item 9. The project row peaking_corners now holds every corner and is listed in
    signoff/pending until the shaper's time constants can be adjusted.

## 4. Trim logic in ngspice

1. **vlnggen names its library only after a `.v` argument** and writes a hidden `.so` for `.sv`
   sources; it also exits 0 when it fails. The Makefile passes the wrapper through a `.v` link and
   checks that the library exists. (vlnggen is no longer used: item 5.)
2. **`>` in ngspice's control language is an output redirect**, so `let code = 16*(t4 > 0.9)` failed.
   The benches use `gt`, `lt` and `ne`.
3. **The whole-channel transient ran three times slower with an analog clock** (170 s against 54 s
   for the function bench at tt): each 10 MHz edge was a breakpoint. The clock reaches only the
   logic model, so it is now made in the digital domain.
4. **After a reset the trim pins came up at 0 instead of code 16.** The shim that ngspice's vlnggen
   script compiles keeps the outputs it last sent in a static table and sends only changes, so an
   output that was 1 at the end of one run is never sent again in the next, whose digital nodes
   start at 0. The first fix was a `park` input on the d_cosim wrapper that zeroed every output at
   the end of each run; item 5 replaced it.
5. **The trim bench failed on one mismatch sample in CI, and not here.** CI stopped at tt sample 20
   with an error line in the trim log; the same sample ran clean here seven times, and with the
   environment, temperature and tolerances nudged. Valgrind on the logic alone found conditional
   jumps on uninitialised memory in d_cosim: it keeps its own copy of the outputs in event storage
   that it never initialises, and passes a report on only when it differs from that copy. Where
   stale memory there reads ONE, an output's first rise is swallowed and its node stays at 0: with
   a test helper that makes the memory realloc adds read as ONE (tests/cosim/stale_realloc.c), the
   vlnggen shim came up at code 0 instead of 16. What the storage holds depends on the heap's
   history, which the deck's paths and the sample change. In a clone at the folder CI uses, the
   vlnggen library failed the same sample: in the fifth repeated search trim1 never rose (code 13
   against 15). The new shim gives code 15 there and the same thresholds as here. The vlnggen shim also frees its
   VerilatedContext while the model still points to it. Fix: the project's own shim,
   cosim/trim_fsm_shim.cpp, with a record per instance, the context kept as long as the model,
   and a first step that reports every bit as ZERO so that d_cosim's copy matches its nodes before
   the model's values follow. `park` is gone. tests/test_cosim.py runs the logic alone, a search
   to code 31, a reset and a search to code 0, plain and with the helper at two alignments; the
   vlnggen shim fails it. The benches' failure messages (brisk.spicedata) now name the whole first
   failing log line, so the next such stop says what it saw.

6. **Test pulses after the first started on a raised baseline** (function bench, schematic).
   SHOUT before the second to fifth pulses sat 1.1 mV (0.8 LSB) above the first at tt and 1.3 to
   1.5 mV at ss_hot and ss_cold. TP's fall injects -2 fC, whose shaper undershoot decays with the
   core's 4.5 to 5 us time constant, and the next pulse came 8 us later. The logic now waits 20 us
   after each pulse (`RECOVER_CYCLES` = 200): at most 0.055 LSB at ss_hot (project row
   trim_baseline, extracted core, three samples a corner). A search takes about 121 us with one
   injection per step and 784 us with seven. Repeated injections on one bit wait 20.1 us rather
   than 22.1 us, about 0.09 LSB at ss_hot from the measured decay; no row holds that case. The
   recorded noisy trim (`make noisy-trim`, extracted core and the shaper's schematic, before the
   peaking setting, eight searches on one die) spreads that die's code by 0.35 LSB (167 e-) with
   seven injections, against 0.74 LSB before; with one injection per step it spreads by 1.17 LSB
   (551 e-), where each decision near the 50% point is a coin toss. The 167 e- is one die's noise
   part alone, not the spread over dies.
7. **The trim bench grew to 328 s a sample** with the longer search (tt, extracted core), because
   each of its eight bisection runs repeated the whole search to bring the logic back to its code.
   The logic's stimulus can now hold a preset code on TRIM through the same bridges and kit
   buffers, so the bisection runs 11 us at the held code, and the search is repeated once at the
   end to check that it reaches the same code. Two samples at tt gave the same codes and
   thresholds to the last printed digit in 147 s instead of 360 s.

## 5. Model

1. **The model's operating point diverged** (IN at -1.5e16 V). The feedback pair's current
   saturates at a bad starting guess; `.nodeset` to the core's measured rest levels fixed it.
2. **The core's decay is not one exponential.** It stays flat for about 0.5 us (tail node and
   follower delay). Two equal lags before the pair, in the model and in its fit, bring the fit within
   0.6% over 140 us.
3. **A two-pole shaper fit was off by up to 7%.** The shaper amplifier's own pole (20 to 38 ns) was
   added to the model.

4. **The model bench stopped on the extracted core.** Its open-loop run instantiated `csa`, which
   the flat extracted core does not have. For a while the open-loop gain and bandwidth came from
   the charge amplifier's schematic there. The open-loop run now uses the netlist's own core with
   FB tied to CSAOUT, so it follows the extraction too.
5. **The open-loop fit took a typed 1.2 pF load and set the upper limit to VDD.** Above a few
   hundred kHz the shaper's C1 sits in series with R1, so what CSAOUT sees is mostly R1's substrate
   capacitance, not 1 pF: with the real shaper and comparator as load (the open-loop bench) the
   fitted bandwidth at tt rose from 417 to 696 MHz and A0 stayed near 2,900. The upper limit is
   now CSAOUT's plateau with IN pulled 0.3 V below rest in the same run (1.775 V at tt against
   1.8 V, 1.672 V at ss_hot); shallower pulls of 0.05 and 0.1 V left it 65 and 19 mV short. The
   four model rows moved by at most 0.03 points at tt and ss_hot (model bench, extracted core).

## 6. Drawn core

The core is drawn by `layout/core.tcl` in Magic from the kit's device generators (`make layout`),
and signed off in `signoff/core.toml` (DRC in both decks, LVS, extraction, and the charge
amplifier's phase margin on the extracted core). These failures were met on the way.

1. **res_high_po of 1 um width has no generator.** The core's three resistor kinds (XRPD, XRNC and
   the 33 XRPF strips) were changed to the kit width 0.69 um with l = 32.1 um, which keeps the
   15.64 kohm value within 0.1% (one-resistor run, tt). ENC, ENC at zero leakage and supply
   rejection at tt did not move beyond 0.2% (noise and psrr benches, schematic).
2. **The generator's `w` is the width of each finger** on this Magic (`w 8 nf 2` draws two 8 um
   fingers), not the total. Each device is drawn with the schematic's w and nf equal to its m.
3. **Rails split in LVS.** Overlapping metal1 and metal2 on a rail are not connected, so VDD and
   VSS came apart from their ports. Rows of via1 now join both metals along every rail.
4. **NCASC shorted to VSS** where XRC's gate line crossed a guard-ring side that carries metal1.
   That well is tied on its other side, and the gate line enters over the side without metal1.
5. **Spacing faults at contacts.** Source risers passed the XRPF strips' end contacts (met1.2), tap
   strips ending in the guard ring broke licon.2, and the via from Cf's top plate sat 1.34 um from
   the bottom plate (capm.11, capm.2b_a). The join bar was lowered, the tap contacts stop 0.5 um
   short of the ring, and the via moved to 1.8 um.
6. **IN coupled to INTEG and VREFK** by 7.3 and 7.4 fF in the first floorplan, where IN ran the
   length of the Krummenacher cell. The pair moved next to the trunks and the decoupled VREFK
   beside the IN trunk: 0.7 and 3.5 fF (extracted). CSAOUT, first run in metal2 over the fold
   source, coupled 6.7 fF into FOLD; on metal4 over the mirror row it is 5.3 fF, most of it inside
   the cascode XPK itself.
7. **Magic exits 0 after a Tcl error,** so a failed script left an old layout in place. The
   Makefile empties `build/layout/` first and tests for the saved `core.mag`.
8. **Pile-up of 2.34% at ss_hot on the extracted core,** against 0.87% on the schematic (pile-up
   bench; 1.75% at tt). After the 100 fC hit CSAOUT overshot its rest by 42 mV instead of 31 mV
   and was still falling at 30 us, which lifted SHOUT by 5 mV under the 10 fC hit. Removing the
   extracted capacitors one group at a time (scratch runs of the bench's deck) pinned it on a
   single 141 fF capacitor from TAIL to VSS: the pair's well, on TAIL, spanned both device lines
   and the wiring channel between them (1,084 um2), and the schematic models no well to substrate
   capacitance. In a large hit TAIL falls about 0.2 V with the follower's output, and that charge
   leaves through M2 into INTEG. Tying the pair's well to VDD instead would have cost the tail
   source its last 29 mV of headroom at ss_cold (headroom record), so the well was split into one
   well a line, each with its own TAIL tap: 62 fF, and pile-up of 0.38 to 1.11% over the four
   corners (extracted core).
9. **The extracted core ran three times slower** than the schematic, because Magic gives every
   finger an instance of its own (257 against about 80 with `m`). `make extract` merges identical
   instances on the same nets back into one with `m` and `mult` set to their count
   (`brisk.merge_parallel`), and the channel simulates that netlist: 95 instances, every
   capacitor kept. ENC and INL at tt agree with Magic's own netlist to the last printed digit,
   and the linearity bench takes 185 s against 412 s.

## 7. Peaking setting

The shaper's R1 and Rf are each a fixed part and four binary segments of unit res_high_po strips
at the SUM end, each segment shorted by a switch while its PK bit is low (`cells/shaper.spice`).
The die's code comes from the code table (`benches/die_code.spice`, datasheet section 3.4). The
sizing runs below are scratch sweeps of the core (extracted) and shaper at one corner, a 4 fC hit
at every code. These failures were met on the way.

1. **Uneven steps from the shorted segments.** With both strings built of equal units in steps of
   1/24 and the segments ordered LSB first from SUM, the step from code 7 to 8 was 1.9% of the
   default and the step from 2 to 3 was 4.8% (tt). Ordered MSB first, the step from 7 to 8 was 8%. A
   shorted segment is bypassed but keeps its substrate capacitance (about 6.8 fF a 194 um strip) on
   a node inside Rf, and a capacitor at a distance x along Rf acts on the feedback's transfer in
   proportion to C x(R - x)/R^2, so the effect depends on which bits are shorted, not only on the
   code. LSB first keeps the largest shorted segment nearest SUM for the high codes; Rf's bit-3
   strips were made 9% longer (192 um against 175.5 um) after sweeps of 175.5 to 198 um at tt,
   ss_hot and ff_cold; and the nominal step went from 1/24 to 1/27 of the default, so that the
   spread of the steps stays under 4.5%. The largest step is now 4.48% at tt (code 2 to 3, `make
   modes`) and the codes run from 0.77 to 1.32 of the default.
2. **Rf does not scale like R1.** Rf's own substrate capacitance, about 130 fF at the reset code,
   takes about C_sub/6 off the integrator's 129 fF, and grows with Rf's length. Even with Rf's unit
   at 1/19 of its reset value against R1's 1/24, the peaking at code 15 fell 3.4% short of its share
   of the default (first sweep, tt). Rf's unit is now 1/21 of its reset value against R1's 1/27,
   with the longer bit-3 strips of item 1.
3. **Supply rejection up by 9 e- per mV** with the first filter of the switch gates (1 Mohm and 3.4
   pF, corner near 47 kHz): 68.8, 76.2, 74.0 and 66.6 e- per mV at tt, ss_hot, ss_cold and ff_cold
   against 59.8, 67.9, 69.0 and 56.5 before the setting (psrr bench, extracted core, at codes 6, 0,
   0 and 15, the die codes of the first table). Four times the resistance brought 61.3, 65.0 and
   61.2 at tt, ss_cold and ff_cold. The coupling is the closed switches' gate channels into SUM and,
   with every bit high at ff_cold, the transmission gates' PMOS junctions to their well. The
   filter's capacitance was doubled to 6.8 pF of gate area: 63.9, 70.8, 69.3 and 61.3 e- per mV at
   the same codes, and 63.9, 69.4, 68.3 and 62.4 e- per mV at the final table's codes (sign-off
   run).
4. **The table code was one step off at ss.** The first table used the step of the first sizing
   (1/24) with strings built for 1/27, and gave ss_hot code 1 instead of 0 (scratch operating point
   of the die code). The table's step now equals the strings'.
5. **The table over-corrected at both ends.** With the code chosen to cancel rc_die exactly, the
   search on the core and shaper at 27 C (peaking_code bench) found code 13 at ff_cold where the
   table gave 15 (500.6 against 529.7 ns), and code 1 at ss where the table gave 0. At code 8 the
   peaking time is 664.4 ns at ss, 542.6 ns at tt and 431.0 ns at ff, which is rc_die^0.79: the
   charge amplifier's decay and Rf's substrate capacitance do not scale with the passives. The table
   now cancels rc_die^0.79, and the two codes agree at every corner.
6. **The reset code peaks 16 ns later than before the setting** (507.6 against 491.7 ns at tt,
   function bench, extracted core), with the same R1 and Rf. At code 6 bit 3 is shorted, and its 54
   fF sits six units along Rf from SUM. The die's code at tt is still 6, the code nearest 500 ns.

## 8. Channel column

The core and the shaper are drawn for one channel column 100 um wide (`layout/core.tcl` with
`csa.tcl` and `krummenacher.tcl`, `layout/shaper.tcl`), on the geometry and the paint, via and label
helpers of `layout/helpers.tcl`, and placed end to end with the tracks and an end cap by
`layout/column.tcl`. The figures below are from scratch runs while drawing (`signoff run` of each
block's configuration, and single benches of the channel at tt) unless a sign-off run is named.
These failures were met on the way.

1. **Gate stubs found no room** beside the Krummenacher pieces, turned to lie across the column at a
   2 um pitch. The clearance check ignored each stub's vertical span. Stubs now keep clear only
   where their spans overlap, and tap contacts are placed before gate stubs.
2. **CSAOUT shorted to VSS.** Magic places a MIM by its FIXED_BBOX, not its drawn box, so the
   turned 1 pF load sat 1.46 um off its intended place, the VSS strap landed on the top plate and
   the CSAOUT trunk touched the bottom plate. MIMs are placed by the bottom plate, read through
   FIXED_BBOX.
3. **Metal3 near the MIMs** (capm.11, capm.2b, met3.3d). Trunks in the core and SUM, the CSAOUT via
   and a PKB via in the shaper ran closer than 1.34 um to a MIM. A 1.2 um keep-out now surrounds
   every MIM in the core, and the shaper's SUM line, Cf, C1 and Cc were moved. A via2 on Cf's bottom
   plate inside the MIM broke capm.8; the plate leaves on a metal3 tab beside the capacitor.
4. **Latch-up rules LU.2 and LU.3** failed on the core's 20 um devices tapped on one side only.
   Every tall row has taps on both sides, with the wells extended over them.
5. **Two nets called NBF.** The charge amplifier and the Krummenacher network each have an inner net
   NBF, and the network's NBIAS is the core's IBCSA. One layout name merged the two and left the
   follower-bias filter's well floating (LVS). The layout names them KNBF and IBCSA.
6. **PKB shorted to PKD in every inverter** of the shaper, where two pads at the same height
   touched. Both looked like one net to the drawing's own check; LVS found it. The links sit at
   different heights.
7. **Open dummy strips.** R1's end dummies with one end open appeared as two extra resistors in LVS.
   With both ends and the substrate terminal on VSS, netgen drops every dummy strip and every
   shorted dummy transistor, so the schematics carry none.
8. **The peaking time moved by almost two codes** with the shaper extracted: code 6 peaks at 542 ns
   at tt against 508 ns with its schematic (function bench, extracted core and shaper), 6.8%
   longer. The kit's extraction rules add the metal3 to metal4 overlap inside each MIM across its
   plates: 44.0 fF on C1 (4.3%), 6.5 fF on Cf (4.8%) and 44.1 fF on Cc, which lengthens R1 x C1 and
   Rf x Cf by about 4.5% and the peaking time by about 3.6%. The rest is wiring: SUM runs 180 um
   along Rf to the first transmission gate (21.9 fF to VSS), and each string's strips couple to
   their neighbours. The code table was refitted with a factor rc_drawn = 1.09 on rc (datasheet,
   section 3.4), fitted on the searched codes 4, 0 and 11 at tt, ss and ff (peaking_code bench),
   and the table and the search agree at every corner.
9. **A strip array simulated as one strip.** `brisk.merge_parallel` wrote the 33 XRPF strips of
   the extracted core as one instance with m = 33. ngspice drops an m given to the kit's
   res_high_po_0p69 wrapper unless another line of the deck gives m to res_high_po itself. With
   the shaper extracted only the trim DAC's schematic still did, so the decks without it (the
   peaking_code bench and the model's block runs) simulated the fold source's degeneration as one
   15.7 kohm strip: 20 uA in the fold source, IN at 0.06 V and CSAOUT at 0.07 V, and the model's
   fit of the core failed. `brisk.merge_parallel` now leaves every resistor as drawn.
10. **The model's open-loop transient stalled** below 1 fs of simulated time at ss_hot on the new
    netlists, with the 1 GH choke that holds the loop closed for DC (with trapezoidal steps it
    stopped on a too small time step; with Gear steps it ran for more than 10 minutes). The
    choke is set to 1 H for the transient, where it carries under 3 uA in 14 us, and the run takes
    about 10 s at every corner.
11. **The pair's well.** One TAIL well spans both pair rows of the redrawn core (item 8 of section
    6 split it once, because its 141 fF to substrate spoiled pile-up at ss_hot). Pile-up on the
    redrawn core is 1.11, 0.25 and 1.13% at tt, ss_hot and ff_cold (pile-up bench, extracted
    core, shaper schematic), so the well was left whole. Its capacitance to VSS is 95 fF in the
    extraction, against 141 fF in the first drawing and 62 fF with the well split.
12. **Uneven steps grew with the drawn shaper.** With the shaper extracted, the largest step is
    4.63% of the reset code's peaking time (code 2 to 3) and the smallest 1.86% (code 7 to 8),
    against 4.48% and 2.80% with its schematic (`make modes`, `runs/modes.txt`, tt). The strings'
    wiring adds to the substrate capacitance that a shorted segment leaves inside Rf (item 1 of
    section 7). The bit 0 and bit 3 segments were not resized on the extraction; the largest step
    stays over the plan's 4.5% and is listed in `signoff/pending`.
