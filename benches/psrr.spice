* Brisk-Strip supply rejection bench: VDD ripple at SHOUT in electrons
*-------------------------------------------------------------------------------
* psrr.spice  Supply ripple referred to the input, e- per mV
*-------------------------------------------------------------------------------
* A 1 mV sine on VDD is swept over the shaper's band; its largest amplitude
* at SHOUT is divided by the shaped peak per electron of a 1 fC hit.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

.param qhit = 1f
.csparam qhit_val = {qhit}

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xhit     IN 0 hit q={qhit} t0=2u

.control
set noaskquit
save v(shout)
tran 2n 8u
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let volts_per_electron = (top - base) / (qhit_val / 1.602176634e-19)

alterparam vdd_ac = 1m
reset
ac dec 20 1k 100meg
meas ac ripple max vm(shout)
let e_per_mv = ripple / tran1.volts_per_electron
print ripple e_per_mv
.endc
.end
