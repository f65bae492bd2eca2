* Brisk-Strip pile-up bench: 10 fC 30 us after 100 fC, 20 nA leakage
*-------------------------------------------------------------------------------
* pileup.spice  10 fC peak after a 100 fC hit against alone
*-------------------------------------------------------------------------------

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

.param qbig = 100f

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xbig     IN 0 hit q={qbig} t0=5u
Xsmall   IN 0 hit q=10f    t0=35u

.control
set noaskquit
save v(shout)

* after the large hit
tran 2n 40u
meas tran after_base avg v(shout) from=33u to=34.9u
meas tran after_top  max v(shout) from=35u to=39u

* alone
alterparam qbig = 0
reset
tran 2n 40u
meas tran alone_base avg v(shout) from=33u to=34.9u
meas tran alone_top  max v(shout) from=35u to=39u

* Both peaks are taken from the isolated run's baseline: the comparator sees
* the absolute level, so a baseline left by the large hit counts.
let after_peak = tran1.after_top - alone_base
let alone_peak = alone_top - alone_base
let deviation_pct = abs(after_peak / alone_peak - 1) * 100
print after_peak alone_peak deviation_pct

* its two parts, signed, in % of the isolated peak
* The baseline left by the large hit and the 10 fC peak above that baseline
* add up to the deviation before its sign is dropped.
let baseline_shift_pct = (tran1.after_base - alone_base) / alone_peak * 100
let peak_shift_pct = ((tran1.after_top - tran1.after_base) / alone_peak - 1) * 100
print baseline_shift_pct peak_shift_pct
.endc
.end
