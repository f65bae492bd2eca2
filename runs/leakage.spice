* Brisk-Strip leakage sweep up to and past I_K
*-------------------------------------------------------------------------------
* leakage.spice  Baseline, input and gain against leakage
*-------------------------------------------------------------------------------
* Run by `make records` at tt. IKRUM is 30 nA; the sink M4 carries I_K/2
* plus the leakage, so the sweep goes to 1.5 I_K. Each step prints the
* CSAOUT baseline, IN, the integrating node and the shaped peak of 4 fC.

.include ../cells/channel.spice
.include ../benches/sensor.spice
.include ../benches/supply.spice
.include ../benches/static_pins.spice

.param il = 0

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il={il}
Xhit     IN 0 hit q=4f t0=2u

.control
set noaskquit
save v(shout) v(xdut.csaout) v(in) v(xdut.xcore.xkrum.integ)
foreach leak 0 10n 20n 30n 45n
  alterparam il = $leak
  reset
  tran 5n 8u
  meas tran csa avg v(xdut.csaout) from=1u to=1.9u
  meas tran input avg v(in) from=1u to=1.9u
  meas tran integ avg v(xdut.xcore.xkrum.integ) from=1u to=1.9u
  meas tran base avg v(shout) from=1u to=1.9u
  meas tran top max v(shout) from=2u to=6u
  let peak_mv = (top - base) * 1e3
  echo "leakage $leak: CSAOUT $&csa V, IN $&input V, INTEG $&integ V, 4 fC peak $&peak_mv mV"
end
.endc
.end
