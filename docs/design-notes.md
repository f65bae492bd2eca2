# Brisk-Strip design notes

Each entry is a design failure met while building the channel, with its cause and the fix. The
figures name the run that showed them; "scratch" marks a block-level run outside the project's
benches.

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

## 2. Bias

1. **Every bias current collapsed.** The supply current read 129 uA instead of about 640 uA
   (power bench, tt). The bias block's gate filter was a PMOS pass device with its gate on VSS,
   between nodes near 0.5 V, where it is off: the mirrored gates floated to 0.71 V. It is now an
   NMOS in triode with its gate on VDD.
2. **VREFK at 1.34 V** from two stacked nfet_01v8 diodes (operating point, tt), so CSAOUT rested
   near 1.29 V and the fold lost headroom. The stack is now two nfet_01v8_lvt diodes of W/L = 8
   near weak inversion: 1.02 V at tt, 1.06 V at 0 C and 0.96 V at 70 C (scratch).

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

## 4. Trim logic in ngspice

1. **vlnggen names its library only after a `.v` argument** and writes a hidden `.so` for `.sv`
   sources; it also exits 0 when it fails. The Makefile passes the wrapper through a `.v` link and
   checks that the library exists.
2. **`>` in ngspice's control language is an output redirect**, so `let code = 16*(t4 > 0.9)` failed.
   The benches use `gt`, `lt` and `ne`.
3. **The whole-channel transient ran three times slower with an analog clock** (170 s against 54 s
   for the function bench at tt): each 10 MHz edge was a breakpoint. The clock reaches only the
   logic model, so it is now made in the digital domain.
4. **After a reset the trim pins came up at 0 instead of code 16.** ngspice's Verilator shim keeps
   the outputs it last sent in a static table and sends only changes, so an output that was 1 at
   the end of one run is never sent again in the next, whose digital nodes start at 0. The d_cosim
   wrapper has a `park` input that zeroes every output; the trim bench raises it at the end of each
   run. The bench also checks that each repeated search reaches the same code.
