* Brisk-Strip model bench: model peaks for agreement and INL
*-------------------------------------------------------------------------------
* model_sweep.spice  Model at five charges and at 1 to 10 fC
*-------------------------------------------------------------------------------
* Run by brisk.model_bench, which adds the .model card brisk_fit with every
* parameter fitted from this corner's block responses, and the hit source
* Ihits_sweep: 37 hits from 1 to 10 fC in 0.25 fC steps, 30 us apart from
* 2 us. The first circuit repeats the hits of model_channel.spice. The
* sensor is 5 pF with the channel's 60 fF wire estimate at IN, and the model
* carries the 20 nA leakage. Peaks are measured as in model_channel.spice,
* and the first circuit's SHOUT is written for the undershoot.

.include sensor.spice

* rest levels from the core run: the model's DC loops need a start near them
.nodeset v(INA)={vin_rest} v(CSAA)={vcsa_rest} v(INS)={vin_rest} v(CSAS)={vcsa_rest}

* five charges, as the transistor channel
Cdeta    INA    0      5.06p
Nmodela  INA    CSAA   SHOUTA 0  brisk_fit
Xhit1    INA    0      hit q=1f  t0=2u
Xhit2    INA    0      hit q=2f  t0=32u
Xhit4    INA    0      hit q=4f  t0=62u
Xhit7    INA    0      hit q=7f  t0=92u
Xhit10   INA    0      hit q=10f t0=122u

* 1 to 10 fC in 0.25 fC steps
Cdets    INS    0      5.06p
Nmodels  INS    CSAS   SHOUTS 0  brisk_fit

.control
pre_osdi $ROOT/build/model/channel.osdi
set noaskquit
set num_threads=1
save v(shouta) v(shouts)
tran 10n 1112u
wrdata model_undershoot.txt v(shouta)
let index = 0
while index < 37
  let t0 = 2u + 30u * index
  let from = t0 - 1u
  let upto = t0 - 0.1u
  let stop = t0 + 4u
  set from = "$&from"
  set upto = "$&upto"
  set t0   = "$&t0"
  set stop = "$&stop"
  if index < 5
    meas tran base avg v(shouta) from=$from to=$upto
    meas tran top  max v(shouta) from=$t0   to=$stop
    let peak = top - base
    echo "model_peak = $&peak"
  end
  meas tran base avg v(shouts) from=$from to=$upto
  meas tran top  max v(shouts) from=$t0   to=$stop
  let peak = top - base
  echo "sweep_peak = $&peak"
  let index = index + 1
end
.endc
.end
