* Brisk-Strip power bench: idle supply power
*-------------------------------------------------------------------------------
* power.spice  Idle power from a transient, pins included
*-------------------------------------------------------------------------------
* The current is averaged over a quiet transient, not taken from .op: a
* failed operating point would fall back to a transient one and could leave a
* latch half-way. IBIAS and IKRUM are drawn from VDD, so the supply current
* holds them; the reference pins add their own.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n

.control
set noaskquit
save i(vsupply) i(vvref) i(vvth) i(vvtp) v(vdd_src)
tran 10n 20u
meas tran supply_a avg i(vsupply) from=10u to=20u
meas tran vref_a   avg i(vvref)   from=10u to=20u
meas tran vth_a    avg i(vvth)    from=10u to=20u
meas tran vtp_a    avg i(vvtp)    from=10u to=20u
meas tran volts    avg v(vdd_src) from=10u to=20u
let mw = (abs(supply_a) * volts + abs(vref_a) * 0.7 + abs(vth_a) * 0.745 + abs(vtp_a) * 0.2) * 1e3
let supply_ua = abs(supply_a) * 1e6
print supply_ua mw
.endc
.end
