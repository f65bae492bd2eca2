* Brisk-Strip model bench: transistor channel at five charges
*-------------------------------------------------------------------------------
* model_channel.spice  Shaped peaks of the transistor channel, 20 nA
*-------------------------------------------------------------------------------
* Run by brisk.model_bench; the model runs the same hits in model_sweep.spice
* and each peak is measured the same way in both. SHOUT is written for the
* undershoot after the 4 fC hit, which the bench takes in Python.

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
set num_threads=1
save v(shout)
tran 10n 130u
wrdata model_channel.txt v(shout)
let index = 0
while index < 5
  let t0 = 2u + 30u * index
  let from = t0 - 1u
  let upto = t0 - 0.1u
  let stop = t0 + 4u
  set from = "$&from"
  set upto = "$&upto"
  set t0   = "$&t0"
  set stop = "$&stop"
  meas tran base avg v(shout) from=$from to=$upto
  meas tran top  max v(shout) from=$t0   to=$stop
  let peak = top - base
  echo "channel_peak = $&peak"
  let index = index + 1
end
.endc
.end
