* Brisk-Strip noise bench: ENC at 20 nA and 0 nA leakage
*-------------------------------------------------------------------------------
* noise.spice  ENC from .noise of the shaped channel
*-------------------------------------------------------------------------------
* The output noise spectrum at SHOUT is written from 10 Hz to 10 GHz, and
* brisk.post_noise integrates it up to where doubling the upper limit moves
* the result by under 1%, then divides by the shaped peak per electron of a
* 1 fC hit at the same operating point. Devices are silent in a transient,
* so this is an estimate from .noise.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

.param il    = 20n
.param qhit  = 1f
.csparam qhit_val = {qhit}

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il={il}
Ihit     0  IN  dc 0 ac 1 pulse(0 {qhit/10n} 2u 1n 1n 9n 1)

.control
set noaskquit

* spectrum and gain at 20 nA
op
noise v(shout) ihit dec 20 10 10g 1
setplot noise1
wrdata noise20.txt onoise_spectrum
tran 2n 8u
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let gain_mv_fc = (top - base) / qhit_val * 1e-12
let signal_v_per_e = (top - base) / (qhit_val / 1.602176634e-19)
print gain_mv_fc signal_v_per_e

* spectrum and gain at zero leakage
alterparam il = 0
reset
op
noise v(shout) ihit dec 20 10 10g 1
setplot noise3
wrdata noise0.txt onoise_spectrum
tran 2n 8u
meas tran base0 avg v(shout) from=1u to=1.9u
meas tran top0 max v(shout) from=2u to=6u
let signal0_v_per_e = (top0 - base0) / (qhit_val / 1.602176634e-19)
print signal0_v_per_e

* contributions at 20 nA, whole sweep
setplot noise2
print all
.endc
.end
