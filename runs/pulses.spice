* Brisk-Strip shaped pulses for the datasheet
*-------------------------------------------------------------------------------
* pulses.spice  SHOUT and CSAOUT for 1 to 10 fC and a 100 fC hit
*-------------------------------------------------------------------------------
* Run by `make plots` through runs/records.toml; writes pulses.txt for
* brisk.plots. 20 nA leakage, hits 30 us apart, then 100 fC and 10 fC 30 us
* later.

.include ../cells/channel.spice
.include ../benches/sensor.spice
.include ../benches/supply.spice
.include ../benches/static_pins.spice

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xhit1    IN 0 hit q=1f   t0=2u
Xhit2    IN 0 hit q=2f   t0=32u
Xhit4    IN 0 hit q=4f   t0=62u
Xhit7    IN 0 hit q=7f   t0=92u
Xhit10   IN 0 hit q=10f  t0=122u
Xhitbig  IN 0 hit q=100f t0=152u
Xhitlate IN 0 hit q=10f  t0=182u

.control
set noaskquit
set wr_singlescale
save v(shout) v(xdut.csaout) v(out)
tran 5n 200u 0 20n
wrdata pulses.txt v(shout) v(xdut.csaout) v(out)
.endc
.end
