* Brisk-Strip leakage bench: peak change between 0 and 20 nA
*-------------------------------------------------------------------------------
* leak.spice  Shaped peak of 1 fC and 10 fC at 0 and 20 nA
*-------------------------------------------------------------------------------

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

.param il = 20n

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il={il}
Xhit1    IN 0 hit q=1f  t0=2u
Xhit10   IN 0 hit q=10f t0=32u

.control
set noaskquit
save v(shout) v(xdut.csaout)

* 20 nA
tran 2n 40u
meas tran b1 avg v(shout) from=1u to=1.9u
meas tran csa_leak avg v(xdut.csaout) from=1u to=1.9u
meas tran p1 max v(shout) from=2u to=6u
meas tran b10 avg v(shout) from=31u to=31.9u
meas tran p10 max v(shout) from=32u to=36u
let peak1_leak = p1 - b1
let peak10_leak = p10 - b10

* 0 nA
alterparam il = 0
reset
tran 2n 40u
meas tran c1 avg v(shout) from=1u to=1.9u
meas tran csa_zero avg v(xdut.csaout) from=1u to=1.9u
meas tran q1 max v(shout) from=2u to=6u
meas tran c10 avg v(shout) from=31u to=31.9u
meas tran q10 max v(shout) from=32u to=36u
let peak1_zero = q1 - c1
let peak10_zero = q10 - c10

let change1 = abs(tran1.peak1_leak / peak1_zero - 1) * 100
let change10 = abs(tran1.peak10_leak / peak10_zero - 1) * 100
let gain_change_pct = (change1 + change10 + abs(change1 - change10)) / 2
* CSAOUT baseline moved by the leakage, for the record
let csaout_shift_mv = (tran1.csa_leak - csa_zero) * 1e3
print csaout_shift_mv
print tran1.peak1_leak peak1_zero tran1.peak10_leak peak10_zero change1 change10 gain_change_pct
.endc
.end
