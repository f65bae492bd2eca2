# Brisk-Strip readout channel: datasheet

## 1. Description

Brisk-Strip is one readout channel of a photon-counting X-ray strip detector on SKY130, for a
1.7 to 1.9 V supply and 0 to 70 C. An NMOS-input folded-cascode charge amplifier integrates the
charge of a 5 pF p-in-n strip on a 150 fF MIM feedback capacitor. Krummenacher feedback discharges
that capacitor at a bounded current and sinks the strip's leakage (up to 20 nA). Its pair is held
balanced by an integrating node that drives the leakage sink, so neither the baseline nor the gain
follows the leakage. A CR-RC shaper peaks near 500 ns and gives about 20 mV/fC at SHOUT at
typical. A 4-bit peaking setting, set once per die from the wafer's passives, holds its peaking
time within 450 to 550 ns at every corner. A continuous-time comparator with about 14 mV of
hysteresis fires while SHOUT is above a threshold that a 5-bit current DAC trims around VTH. A
10 fF injector puts its test charge (2 fC at typical) into the input on each rising edge of TP, and
a small state machine uses it to trim every channel's threshold at that charge.

The core (charge amplifier, Krummenacher network and Cf) and the shaper are drawn in Magic for
one channel column 100 um wide, and each is signed off on its own (DRC in both decks, LVS and
extraction, `signoff run signoff/core.toml` and `signoff/shaper.toml`) and both together in the
column (`signoff/column.toml`, section 5). Every transistor figure in this datasheet comes from the
channel with the extracted core and shaper and the other blocks from their schematics, in
`signoff run signoff/channel.toml`, at the die's peaking code, unless another run is named. Noise
figures are estimates from `.noise`.

## 2. Pins

The channel's pins are listed below with their nominal levels at typical.

| pin | kind | nominal | function |
|---|---|---|---|
| IN | analog in | 0.51 V | strip input; positive charge; rests at the input device's Vgs |
| OUT | digital out | 0 / VDD | high while SHOUT is above the threshold; drives 20 fF and a counter input |
| SHOUT | analog out | 0.696 V rest | shaper output, for monitoring |
| VDD, VSS | supply | 1.8 V | one analog supply |
| IBIAS | current in | 5 uA | master bias, into the pin |
| IKRUM | current in | 30 nA | Krummenacher tail, into the pin |
| VREF | analog in | 0.7 V | shaper baseline |
| VTH | analog in | VREF + 28 mV | global threshold at code 16; sinks or sources up to 2 uA with the code |
| TRIM4..TRIM0 | digital in | code 16 | threshold trim, TRIM4 the MSB; the threshold rises with the code |
| TP | digital in | low | test pulse: +Cinj x VTP on a rising edge (2 fC at typical), the same charge out on a falling one |
| VTP | analog in | 0.2 V | test-pulse step; the test charge is Cinj x VTP |
| PK3..PK0 | digital in | die's code | peaking setting, PK3 the MSB; one code for the whole die from the configuration register, whose reset code is 6 |

VTH = VREF + 28 mV puts code 16 near 2 fC at typical. It allows for the comparator's rising trip,
which lies half its hysteresis (about 7 mV) above THR, and for SHOUT resting 4 mV below VREF.

## 3. Operation

### 3.1 Charge amplifier and feedback

The input device (nfet_01v8_lvt, 600/0.5, about 300 uA) has its source on VSS, so IN is held at
its Vgs and supply ripple puts no charge into the strip capacitance. A hit of charge Q makes CSAOUT
fall by Q/Cf, 6.7 mV/fC. The Krummenacher pair returns it with a decay time of about 4.5 us at
typical; a large hit is discharged at 7 to 12 nA. The leakage is sunk by M4, whose gate is the
integrating node; CSAOUT rests at VREFK (1.02 V at typical) within about 5 mV at any leakage up to
20 nA. The leakage that can be sunk does not depend on IKRUM, because M4 takes it through the
integrating node (45 nA was recorded). IKRUM sets the discharge rate and the feedback noise, and
the rows are met at 30 nA.

### 3.2 Shaper and comparator

The shaper is a MIM differentiator and a resistor into an active RC integrator (477 kohm and 1 pF,
3.69 Mohm and 129 fF at the reset code), with its baseline at VREF. Its time constants are set for
the charge amplifier's 4.5 us decay, so the channel peaks near 500 ns at typical. Both resistors
scale with the peaking code (section 3.4). The comparator compares SHOUT with
THR = VTH + (code - 16) x 1.4 mV (the LSB at typical, about 440 e-).

### 3.3 Trim procedure

The state machine `trim_fsm` (SystemVerilog, 10 MHz clock) searches the trim code by successive
approximation from the MSB. For each bit it sets the trial code, waits 2 us for the DAC and shaper,
then pulses TP n_inj times. Each pulse injects the test charge Cinj x VTP, which follows the MIM
corner from 1.64 fC (cap low) to 2.43 fC (cap high), a 2 us window watches for the comparator, and
20 us let the channel settle after the negative step, so every decision sees the baseline of the
first within 0.1 LSB. The bit is kept when more than half of the injections fired. The result is the
highest code whose threshold lies below the test charge.

| port | direction | function |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, low; trim returns to 16 |
| start | in | a rising edge starts a search while idle |
| n_inj[2:0] | in | injections per step, 1 to 7 (0 counts as 1) |
| comp | in | the channel's OUT, asynchronous; caught by an edge-capture flop and a two-flop synchroniser |
| tp | out | test pulse to TP |
| trim[4:0] | out | trim code to TRIM4..TRIM0 |
| busy, done | out | search running; search finished, trim holds the result |

A search takes about 121 us with one injection per step and about 784 us with seven. The trimmed
spread row is judged with one injection per step in a noise-free transient. In silicon the ENC
(about 500 e-) exceeds the LSB, so decisions near the 50% point are coin tosses: n_inj = 7 narrows
each decision but does not bring the spread within 250 e-. By analysis, a majority of seven narrows
a decision's noise to about ENC x sqrt(pi/14), 235 e- at the 497.4 e- of the sign-off run at tt
(extracted core and shaper), which with that run's noise-free trimmed spread of 140.9 e- in
quadrature gives about 275 e- over dies. A recorded run (`make noisy-trim`, extracted core, recorded
before the peaking setting and the drawn shaper) puts a seeded noise current of the channel's ENC at
one die's IN: over eight searches each, the code reached spreads by 1.17 LSB (551 e-) with one
injection per step and by 0.35 LSB (167 e-) with seven on that one die, against 138 e- for the
noise-free trimmed spread over 20 mismatch samples at that time (141 e- in the present sign-off
run). Eight searches are a small sample; the figures show the trend, not a yield.

### 3.4 Peaking setting

The shaper's time constants are products of res_high_po and MIM values, so without a setting the
peaking time follows the die's passives. The pins PK3..PK0 scale R1 and Rf together: each is a
fixed part and four binary segments of unit strips at the SUM end, and a segment is shorted while
its bit is low. One code step is 1/27 of the reset value (3.7%), and the codes span 0.77 to 1.32
of it. The switches' gates are driven from VDD through a 1 Mohm and 6.8 pF filter, so that supply
ripple does not reach SUM through them. The gain follows the code (section 4.4), and the trim runs
after the code is set, so the trimmed threshold in electrons holds.

The passives' corner is common to a die, so one code is set per die from the wafer's
process-control measurements, chosen for 27 C. The product

rc = (Rs / 325 ohm/sq) x (Ca / 2.0 fF/um2) x (22.2 + dw)(7.89 + dw) / (22.35 x 8.04)

is formed from the res_high_po sheet resistance Rs, the MIM capacitance per area Ca and the MIM
edge bias dw (in um, 0.15 um nominal), and the table below gives the code,
6 + ((1.09 rc)^-0.79 - 1) x 27 rounded to the nearest whole code. The peaking time follows only
rc^0.79, because the charge amplifier's decay and Rf's substrate capacitance do not scale with the
shaper's time constants. The factor 1.09 is the drawn shaper's own lengthening of its time
constants, fitted on the codes that a search nearest 500 ns finds on the extracted core and shaper
(4, 0 and 11 at tt, ss and ff). About half of it is the extraction's MIM over-count (section 5.3),
so a die would peak about 3.6% before 500 ns at its code.
In simulation the same table is `benches/die_code.spice`, an expression of the kit's corner values
of these quantities, which every bench includes. The scale is the nominal time constant of the
code relative to the reset code.

| rc | code | scale |
|---|---|---|
| 1.224 and above | 0 | 0.778 |
| 1.156 to 1.224 | 1 | 0.815 |
| 1.094 to 1.156 | 2 | 0.852 |
| 1.038 to 1.094 | 3 | 0.889 |
| 0.986 to 1.038 | 4 | 0.926 |
| 0.939 to 0.986 | 5 | 0.963 |
| 0.896 to 0.939 | 6 | 1.000 |
| 0.857 to 0.896 | 7 | 1.037 |
| 0.820 to 0.857 | 8 | 1.074 |
| 0.786 to 0.820 | 9 | 1.111 |
| 0.755 to 0.786 | 10 | 1.148 |
| 0.726 to 0.755 | 11 | 1.185 |
| 0.698 to 0.726 | 12 | 1.222 |
| 0.673 to 0.698 | 13 | 1.259 |
| 0.649 to 0.673 | 14 | 1.296 |
| below 0.649 | 15 | 1.333 |

The kit's slowest passives (rc = 1.29) take code 0, the end of the range, so the setting has no
code to spare for a die slower than the kit's corner. The reset code, 6, peaks at 542 ns at
typical with the drawn shaper.

The code holds from 0 to 70 C. res_high_po's temperature coefficient moves the peaking time by
about +-2.5% over that range, and a replica RC counted by the trim logic, which would follow the
temperature too, is not built. The start-up bench runs at the reset code, as a die does before its
register is written.

## 4. Characteristics

### 4.1 Sign-off figures

The table below is generated from the sign-off run's figures, every one at the die's peaking code
(the start-up row at the reset code). Each row gives its worst value at each corner, or its
statistic over mismatch samples at typical, and names its source. At ss_hot, the worst corner for
noise, ENC is 542.5 e- at code 0, against 533.3 e- with the shaper's schematic in the last
sign-off run before the shaper was drawn.

<!-- results: generated by `make results` (brisk.results_table); do not edit -->
| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | from | run |
|---|---|---|---|---|---|---|---|---|
| supply_rejection | <= 100 | e- per mV | 74.54 | 80.28 | 77.37 | 72.28 | extracted core, shaper, other blocks schematic | psrr bench, sign-off run |
| peaking_corners | >= 450 and <= 550 | ns | 494.8 (3 samples) | 520.2 (3 samples) | 491.5 (3 samples) | 497.2 (3 samples) | extracted core, shaper, other blocks schematic | function bench, sign-off run |
| trim_baseline | <= 0.1 | LSB | 0.01198 (3 samples) | 0.04601 (3 samples) | 0.02951 (3 samples) | 0.009161 (3 samples) | extracted core, shaper, other blocks schematic | function bench, sign-off run |
| slow_loop_stability | >= 60 | degrees | 86.76 | 86.4 | 85.96 | 87 | extracted core, shaper, other blocks schematic | slow_loop bench, sign-off run |
| model_undershoot | <= 3 | % of the peak | 0.5793 | 0.5445 | 0.6252 | 0.7222 | model, fitted to block runs (extracted core, shaper, other blocks schematic) | model bench, sign-off run |
| peaking_code | <= 1 | steps | 0 | 0 | 0 | 0 | extracted core, shaper, other blocks schematic | peaking_code bench, sign-off run |
| peaking_tight (stretch) | >= 475 and <= 525 | ns | 494.8 (3 samples) | 520.2 (3 samples) | 491.5 (3 samples) | 497.2 (3 samples) | extracted core, shaper, other blocks schematic | function bench, sign-off run |
| enc | <= 600 | e- rms | 497.4 | 542.5 | 505.9 | 487.1 | extracted core, shaper, other blocks schematic | noise bench, sign-off run |
| gain_change | <= 8 | % | 0.01978 (3 samples) | 0.08408 (3 samples) | 0.123 (3 samples) | 0.01557 (3 samples) | extracted core, shaper, other blocks schematic | leak bench, sign-off run |
| inl_model | <= 2 | % of full scale | 0.02599 | 0.02327 | 0.005498 | 0.02904 | model, fitted to block runs (extracted core, shaper, other blocks schematic) | model bench, sign-off run |
| inl | <= 2 | % of full scale | 0.01206 | 0.02511 | 0.02902 | 0.007292 | extracted core, shaper, other blocks schematic | linearity bench, sign-off run |
| pileup | <= 2 | % | 1.096 | 0.2752 | 0.7006 | 1.096 | extracted core, shaper, other blocks schematic | pileup bench, sign-off run |
| threshold_spread | <= 250 | e- rms | 140.9 (sigma of 20) | - | - | - | extracted core, shaper, other blocks schematic | trim bench, sign-off run |
| power | <= 1.8 | mW | 1.138 | - | - | - | extracted core, shaper, other blocks schematic | power bench, sign-off run |
| threshold_spread_untrimmed (stretch) | none | e- rms | 1462 (sigma of 20) | - | - | - | extracted core, shaper, other blocks schematic | trim bench, sign-off run |
| enc_no_leakage (stretch) | <= 350 | e- rms | 354.8 | 401.6 | 359.1 | 333.4 | extracted core, shaper, other blocks schematic | noise bench, sign-off run |
| count_loss (stretch) | <= 5 | % | 3.65 | 4.4 | 3.8 | 3.55 | model, fitted to block runs (extracted core, shaper, other blocks schematic) | model bench, sign-off run |
| function_typical | <= 0 | wrong outcomes | 0 | - | - | - | extracted core, shaper, other blocks schematic | function bench, sign-off run |
| function | <= 0 | wrong outcomes | 0 (3 samples) | 0 (3 samples) | 0 (3 samples) | 0 (3 samples) | extracted core, shaper, other blocks schematic | function bench, sign-off run |
| peaking | >= 450 and <= 550 | ns | 495.7 | - | - | - | extracted core, shaper, other blocks schematic | function bench, sign-off run |
| stability | >= 60 | degrees | 87.35 | 87.68 | 88 | 87.48 | extracted core, shaper, other blocks schematic | stability bench, sign-off run |
| startup | <= 5000 | us | 1358 | 1747 | 2970 | 1088 | extracted core, shaper, other blocks schematic | startup bench, sign-off run |
| model_agreement | <= 3 | % | 0.1792 | 0.5184 | 0.6774 | 0.4782 | model, fitted to block runs (extracted core, shaper, other blocks schematic) | model bench, sign-off run |
| logic_bench | <= 0 | failed checks | 0 | - | - | - | RTL in Icarus | logic bench, sign-off run |
| logic_reset | <= 0 | outputs | 0 | - | - | - | RTL in Icarus | logic bench, sign-off run |
| flow_violations | <= 0 | violations | 0 | - | - | - | flow on sky130_fd_sc_hd | flow bench, sign-off run |
| slack_setup_slow | >= 0 | ns | 8.979 | - | - | - | flow on sky130_fd_sc_hd | flow bench, sign-off run |
| slack_hold_slow | >= 0 | ns | 0.42 | - | - | - | flow on sky130_fd_sc_hd | flow bench, sign-off run |
| slack_setup_fast | >= 0 | ns | 9.704 | - | - | - | flow on sky130_fd_sc_hd | flow bench, sign-off run |
| slack_hold_fast | >= 0 | ns | 0.156 | - | - | - | flow on sky130_fd_sc_hd | flow bench, sign-off run |
<!-- end of results -->

### 4.2 Schematic and extracted blocks

The main figures are compared below on the schematic and with the extracted core and shaper, at every
corner, from one commit (`make compare`: `signoff sim` of the noise, function, pile-up, power and
stability benches without mismatch, once with `--schematic`). The gain is the shaped peak of a
1 fC hit at SHOUT, and the phase margin the least of the channel's loops.

<!-- comparison: generated by `make compare` (brisk.compare_table); do not edit -->
| figure | unit | corner | schematic | extracted core and shaper | difference |
|---|---|---|---|---|---|
| ENC at 20 nA | e- rms | tt | 482.9 | 497.4 | +14.5 |
| ENC at 20 nA | e- rms | ss_hot | 526.4 | 542.5 | +16.1 |
| ENC at 20 nA | e- rms | ss_cold | 489.4 | 505.9 | +16.4 |
| ENC at 20 nA | e- rms | ff_cold | 471.7 | 487.1 | +15.3 |
| gain at SHOUT | mV/fC | tt | 20.23 | 18.72 | -1.51 |
| gain at SHOUT | mV/fC | ss_hot | 15.86 | 14.71 | -1.15 |
| gain at SHOUT | mV/fC | ss_cold | 15.8 | 14.65 | -1.14 |
| gain at SHOUT | mV/fC | ff_cold | 24.45 | 22.5 | -1.95 |
| peaking time, 4 fC | ns | tt | 463.5 | 495.7 | +32.2 |
| peaking time, 4 fC | ns | ss_hot | 489.6 | 518.1 | +28.5 |
| peaking time, 4 fC | ns | ss_cold | 465.6 | 492.6 | +27.1 |
| peaking time, 4 fC | ns | ff_cold | 461.5 | 498.1 | +36.6 |
| pile-up deviation | % | tt | 0.4761 | 1.096 | +0.62 |
| pile-up deviation | % | ss_hot | 0.7258 | 0.2752 | -0.451 |
| pile-up deviation | % | ss_cold | 0.03436 | 0.7006 | +0.666 |
| pile-up deviation | % | ff_cold | 0.7452 | 1.096 | +0.351 |
| supply power | mW | tt | 1.138 | 1.138 | +1.24e-05 |
| supply power | mW | ss_hot | 1.056 | 1.056 | +3.96e-05 |
| supply power | mW | ss_cold | 1.025 | 1.025 | -2.99e-05 |
| supply power | mW | ff_cold | 1.23 | 1.23 | +1.94e-05 |
| least phase margin | degrees | tt | 85.79 | 87.35 | +1.55 |
| least phase margin | degrees | ss_hot | 86.19 | 87.68 | +1.5 |
| least phase margin | degrees | ss_cold | 86.55 | 88 | +1.45 |
| least phase margin | degrees | ff_cold | 85.88 | 87.48 | +1.6 |
<!-- end of comparison -->

### 4.3 Waveforms and recorded runs

The largest noise contributions at 20 nA are listed in the design notes (section 0) for tt and
ss_hot.

The shaped pulses of 1 to 10 fC at typical are shown below. Without pole-zero cancellation each
pulse undershoots by about 20% of its height, recovering with the charge amplifier's 4.5 us decay.

![Shaped pulses](pulses.png)

A 100 fC hit saturates the shaper and is discharged in about 12 us; a 10 fC hit 30 us later peaks
within 1.10% of its isolated height at typical and at ff_cold, the worst corners (pile-up row).
The pile-up bench prints the two parts of that figure: the baseline left by the large hit (+1.36%
of the isolated peak at typical) and the 10 fC peak above that baseline (-0.26%).

![Pile-up](pileup.png)

Both plots are generated by `make plots` (`brisk.plots`) from a transient of the channel with the
extracted core and shaper at tt and 20 nA of leakage.

Recorded runs outside CI add the following. Leakage from 0 to 45 nA (1.5 times IKRUM) moves
CSAOUT by 6 mV and the 4 fC peak by 0.03% (`make records`, `runs/leakage.txt`, schematic, before
the peaking setting). At three crossings of the corners (ss with low passives at 70 C and 1.7 V,
ff with high passives at 0 C and 1.9 V, ff with low passives at 70 C and 1.7 V), each at its die's
code, the channel trims and counts without error, the peaking time is 499 to 529 ns, and ENC (at
most 524 e-), pile-up (at most 1.60%), stability and supply rejection (at most 89.8 e- per mV, ss
with low passives) stay within their limits (`make crossings`, `runs/crossings.txt`, extracted
core and shaper). With the trim logic's comparator input tied low, the search ends at code 0 and
the function bench counts a wrong outcome at the hit of 0.85 times the test charge
(`make broken-comparator`, `runs/broken_comparator.txt`).

### 4.4 Peaking codes

The peaking time, gain and supply rejection at every code are given below at typical, from the
recorded mode run (`make modes`, `runs/modes.txt`, whole channel with the extracted core and
shaper and the other blocks from their schematics, a 4 fC hit at each code). The codes span 0.76
to 1.32 of the reset code's peaking time, in steps of 1.9 to 4.6% of it. The steps are uneven
because a shorted segment leaves its substrate capacitance and wiring inside Rf (design notes,
section 7 and section 8, item 12).

| code | peaking time (ns) | gain (mV/fC) | supply rejection (e- per mV) | step to the next code (% of code 6) |
|---|---|---|---|---|
| 0 | 414.4 | 16.79 | 73.68 | 3.16 |
| 1 | 431.6 | 17.75 | 72.00 | 4.15 |
| 2 | 454.1 | 18.33 | 72.69 | 4.63 |
| 3 | 479.2 | 18.96 | 71.69 | 3.11 |
| 4 | 496.1 | 18.82 | 74.52 | 4.37 |
| 5 | 519.8 | 19.36 | 73.15 | 4.21 |
| 6 | 542.6 | 19.57 | 74.03 | 4.34 |
| 7 | 566.2 | 19.91 | 72.71 | 1.86 |
| 8 | 576.3 | 18.95 | 77.86 | 3.64 |
| 9 | 596.0 | 19.45 | 75.75 | 3.82 |
| 10 | 616.8 | 19.69 | 76.36 | 4.02 |
| 11 | 638.6 | 20.04 | 74.38 | 3.00 |
| 12 | 654.9 | 19.75 | 77.99 | 3.79 |
| 13 | 675.4 | 20.07 | 75.73 | 3.73 |
| 14 | 695.6 | 20.17 | 76.42 | 3.88 |
| 15 | 716.7 | 20.39 | 74.13 | - |

Each corner and crossing gets the code below from the table (`runs/modes.txt`). The peaking time
of a 4 fC hit is given at that code and at the reset code, from the function bench over its three
mismatch samples at each corner (sign-off run) and without mismatch at the crossings
(`make crossings`, `runs/crossings.txt`). Without the setting the peaking time would span 423 to
685 ns over these corners.

| corner | rc | code | at the die's code (ns) | at the reset code (ns) |
|---|---|---|---|---|
| tt | 1.000 | 4 | 494.8 to 497.7 | 541.2 to 544.1 |
| ss_hot | 1.290 | 0 | 517.1 to 520.2 | 681.1 to 684.6 |
| ss_cold | 1.290 | 0 | 491.5 to 494.7 | 646.9 to 650.5 |
| ff_cold | 0.746 | 11 | 497.2 to 500.2 | 422.6 to 425.0 |
| ss_hot_lowrc | 0.746 | 11 | 499.4 | 425.4 |
| ff_cold_highrc | 1.290 | 0 | 518.9 | 680.3 |
| ff_hot | 0.746 | 11 | 528.6 | 450.1 |

## 5. Area and layout

### 5.1 Channel column

Channels tile side by side at a pitch of 100 um, and every block is drawn for one column of that
width, rails and tracks included. The column runs from the sensor end, where IN enters, to the
far end, where OUT leaves. The core and the shaper are drawn and abut end to end. The bias block
will take a slot kept empty at the core's top end (x 48 to 73 um, 40 um long), and the injector,
comparator and trim DAC are not drawn yet. Their wire estimates stay in the channel's netlist
(section 6).

| block | drawn | length (um) | area (um2) | ports at its lower end | ports at its upper end |
|---|---|---|---|---|---|
| core | yes | 509.76 | 50,976 | IN (x 13) | FB (x 26), CSAOUT (x 29); VREFK and IBCSA on the bias slot's edge |
| shaper | yes | 266.0 | 26,600 | CSAOUT (x 29), IBSH (x 60) | SHFB (x 26), SHOUT (x 29) |
| end cap | yes | 6.0 | 600 | - | SHFB, SHOUT carried on |
| column | core, shaper and end cap | 781.76 | 78,176 | IN | SHFB, SHOUT, every track |

The lengths and areas are the bounding boxes of the sign-off runs (`core.area_um2`,
`shaper.area_um2` and `column.area_um2`). The ports on the ends are metal2 stubs 0.6 um wide. FB
and CSAOUT leave side by side at the core's upper end, so their tie never crosses IN; the tie, and
the one from SHFB to SHOUT, belong to the level above, which keeps both loops open for the
stability benches.

The column's cross-section is given below, with x measured from the column's left edge. Nothing
enters from a long edge. VDD runs as a half rail on metal1 and metal2 at both edges and merges with
the neighbour's into a 4 um rail; VSS runs inside it on the same metals and as a metal5 strip over
both, which merges with the neighbour's in the same way. The end cap joins the left and right rails
of each supply.

| x (um) | layer | use |
|---|---|---|
| 0 to 2.0 and 98.0 to 100 | metal1, metal2 | VDD half rails |
| 0 to 5.6 and 94.4 to 100 | metal5 | VSS, shared with the neighbours |
| 2.6 to 5.6 and 94.4 to 97.4 | metal1, metal2 | VSS rails |
| 6.2 to 73.0 | all | devices and wiring of the blocks |
| 74.3 to 79.7 | metal3 | lines common to every channel: PK0, PK1, PK2, PK3, VREF, VTP, VTH at 0.9 um pitch |
| 80.6 to 93.4 | metal3 | each channel's own lines, IKRUM, IBIAS, TRIM0..TRIM4, TP at 1.6 um pitch, with a VSS shield on both sides of each |

A block's pin for a track is a metal2 stub ending at x = 73.0 um, and the column joins it to its
track with a via2. TP, the only line with fast edges, is the farthest from the interior. In the
extracted column no capacitance is found between TP and IN, FB, INTEG or SUM. Of each channel's
own lines, only IKRUM couples to the charge amplifier's nets, inside the core where it is the
Krummenacher mirror's gate line (8.2 fF to INTEG, 1.7 fF to FB, 6 aF to IN), a DC line decoupled
by 2 pF. These figures are the coupling capacitors of the column's extracted netlist in
`signoff run signoff/column.toml`.

![Drawn column](column_layout.png)

The picture shows the column turned, with the sensor end on the left: the core with Cf, the input
device and the Krummenacher pair at the sensor end, then the shaper with its strings, C1, Cc and
the amplifier, then the end cap. It is made by `make layout-png` (`layout/picture.py`).

### 5.2 Core

The input device, Cf and the Krummenacher pair with its followers and M4 lie at the sensor end,
next to IN, and the decoupling capacitors (about 9,700 um2 of gate area in nine rows) set the
core's length. The layout review's repairs are drawn as follows.

- The pair's series pieces are ordered by stack position in both rows (dummy, M1a, M2a, M2b, M1b,
  dummy over dummy, M2c, M1c, M1d, M2d, dummy), in one TAIL well with equal enclosure of every
  piece. Weighted by each piece's share of its device's channel voltage at tt (drain pieces 0.78
  and 0.73), the centres of M1 and M2 lie 1.7 um apart, against 43.9 um in the first drawing with
  the same weights, and the drain pieces 2.0 um apart.
- The pair, follower and S1/S2 rows and the IKRUM mirror bank end in dummies, which LVS drops.
- The res_high_po strips are one array on a 1.17 um pitch: dummy, 16 XRPF strips, XRPD, 17 XRPF
  strips, XRNC, dummy.
- A metal5 VSS shield of 1,762 um2 covers Cf, the input device and IN's wiring, and the matched
  groups lie under a fill block. Metal5 density is 3.5% and metal4 density 1.2%.

### 5.3 Shaper

The shaper's length is set by the VDDF filter's 250 um strips. R1 and Rf are each one array of
0.35 um res_high_po strips on a 0.83 um pitch with a dummy at each end, the switched segments at
the SUM end next to their switches (R1: 21 fixed strips, then bits 3 to 0; Rf: bits 0 to 3, then
15 fixed strips). The input pair is interdigitated ABBA in one row and the load mirror likewise, both
under a fill block. Neither row ends in dummy pieces: the tail and PBIAS's diode stand beside the
pair, and the bias mirror beside the load mirror. The PK inverters lie next to the corridor, and SUM, DIFF and the strings away
from it.

The kit's extraction rules add the metal3 to metal4 overlap inside each MIM across its plates, as
for the core (known to over-count, since the top plate shields it): 44.0 fF on C1 (4.3%), 6.5 fF on
Cf (4.8%) and 44.1 fF on Cc (4.3%). That lengthens R1 x C1 and Rf x Cf by about 4.5% and the
peaking time by about 3.6% (as rc^0.79). The code table is fitted on the extracted shaper
(section 3.4), so a die would peak about 3.6% earlier than the table's target, 480 ns instead of
500 ns, inside the 450 to 550 ns band.

## 6. Limits of this release

The peaking time holds 450 to 550 ns at every corner and crossing only at the die's code, which
must be written to the configuration register from the code table before the trim. The code is
chosen for 27 C, and res_high_po's temperature coefficient moves the peaking time by about
+-2.5% from there. The steps between codes are uneven (1.86 to 4.63% of the reset code's peaking
time at typical, `make modes` on the extracted core and shaper, section 3.4), and the largest
misses the plan's 4.5%. The trimmed threshold spread meets 250 e- noise-free. With the channel's
noise it is not met, at one injection per step or at seven. Seven injections narrow each decision,
and the recorded run (section 3.3) covers one die. ENC at zero leakage exceeds the 350 e- stretch
row at every corner but ff_cold. The comparator's delay exceeds 50 ns at 0.9 V input
common mode at both ss corners. The core and the shaper are drawn. The bias block, the injector,
the comparator and the trim DAC are simulated from their schematics with estimated wire loads,
and the ties from FB to CSAOUT and from SHFB to SHOUT belong to a top cell that is not drawn. The
code table is fitted on an extraction that over-counts the shaper's MIMs, so on silicon it would
set the peaking time about 3.6% early, and at the kit's slowest passives it reaches code 0, the
end of the range. The open items are listed in `signoff/pending`.
