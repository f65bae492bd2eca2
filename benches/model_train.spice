* Brisk-Strip model bench: random hit train on the model
*-------------------------------------------------------------------------------
* model_train.spice  Poisson hits at 25 kHit/s, 2.5 to 10 fC
*-------------------------------------------------------------------------------
* Run by brisk.model_bench, which adds the .model card brisk_fit fitted from
* this corner's block responses and the seeded PWL current Ihits_train, and
* sets the stop time and the rest levels for .nodeset. The comparator is
* evaluated in Python from SHOUT.

* rest levels from the core run: the model's DC loops need a start near them
.nodeset v(IN)={vin_rest} v(CSAOUT)={vcsa_rest}

Cdet     IN     0      5.06p
Nmodel   IN     CSAOUT SHOUT  0  brisk_fit

.control
pre_osdi $ROOT/build/model/channel.osdi
set noaskquit
set num_threads=1
save v(shout)
tran 50n {train_stop}
wrdata model_train.txt v(shout)
.endc
.end
