* Brisk-Strip linearity bench: shaped peaks at 1, 2, 4, 7 and 10 fC
*-------------------------------------------------------------------------------
* linearity.spice  Shaped peaks of five charges, 20 nA leakage
*-------------------------------------------------------------------------------
* Hits are 30 us apart, so each lands on a settled baseline. The line fit and
* the INL are computed by brisk.post_linearity from the printed peaks.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xhit1    IN 0 hit q=1f  t0=2u
Xhit2    IN 0 hit q=2f  t0=32u
Xhit4    IN 0 hit q=4f  t0=62u
Xhit7    IN 0 hit q=7f  t0=92u
Xhit10   IN 0 hit q=10f t0=122u

.control
set noaskquit
save v(shout)
tran 2n 130u
meas tran base_1fc  avg v(shout) from=1u   to=1.9u
meas tran top_1fc   max v(shout) from=2u   to=6u
meas tran base_2fc  avg v(shout) from=31u  to=31.9u
meas tran top_2fc   max v(shout) from=32u  to=36u
meas tran base_4fc  avg v(shout) from=61u  to=61.9u
meas tran top_4fc   max v(shout) from=62u  to=66u
meas tran base_7fc  avg v(shout) from=91u  to=91.9u
meas tran top_7fc   max v(shout) from=92u  to=96u
meas tran base_10fc avg v(shout) from=121u to=121.9u
meas tran top_10fc  max v(shout) from=122u to=126u
let peak_1fc  = top_1fc  - base_1fc
let peak_2fc  = top_2fc  - base_2fc
let peak_4fc  = top_4fc  - base_4fc
let peak_7fc  = top_7fc  - base_7fc
let peak_10fc = top_10fc - base_10fc
print peak_1fc peak_2fc peak_4fc peak_7fc peak_10fc
.endc
.end
