* Brisk-Strip start-up bench: supply ramp, 20 nA, then a 4 fC hit
*-------------------------------------------------------------------------------
* startup.spice  Power-up from zero and the first counted hit
*-------------------------------------------------------------------------------
* Every source ramps from zero over 10 us and the run starts from zero (uic),
* so the Krummenacher integrator starts empty. brisk.post_startup finds when
* CSAOUT and SHOUT hold their baselines and whether the 4 fC hit at 4 ms is
* counted. The peaking code is the configuration register's reset code, as
* it is at power-up.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xhit     IN 0 hit q=4f t0=4m

.control
set noaskquit
set wr_singlescale
save v(xdut.csaout) v(shout) v(out)
alterparam flat = 0
alterparam pk = 6
reset
tran 50n 4.02m uic
wrdata startup.txt v(xdut.csaout) v(shout) v(out)
.endc
.end
