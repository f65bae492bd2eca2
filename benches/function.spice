* Brisk-Strip function bench: trim by the logic, then a train of hits
*-------------------------------------------------------------------------------
* function.spice  Whole channel with its trim logic, 20 nA leakage
*-------------------------------------------------------------------------------
* The logic trims the threshold at 2 fC with one injection per step, then
* sensor hits of known charge arrive 20 us or more apart. The 0.8 fC hit must
* not fire; each of the others must fire exactly once. brisk.post_function
* counts wrong outcomes, takes the peaking time of the 4 fC hit, and compares
* SHOUT before each test pulse with SHOUT before the first, in steps of the
* trim DAC read from THR at the codes the search tried.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include logic.spice

.csparam vdd_val = {vdd}

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n

* hit train
Xhit1    IN 0 hit q=0.8f t0=150u
Xhit2    IN 0 hit q=3f   t0=170u
Xhit3    IN 0 hit q=4f   t0=190u
Xhit4    IN 0 hit q=10f  t0=210u
Xhit5    IN 0 hit q=30f  t0=230u
Xhit6    IN 0 hit q=100f t0=255u

.control
set noaskquit
set wr_singlescale
save v(out) v(shout) v(done) v(tp) v(xdut.thr) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5n 300u 0 20n

* code reached by the logic
meas tran bit4 find v(trim4) at=145u
meas tran bit3 find v(trim3) at=145u
meas tran bit2 find v(trim2) at=145u
meas tran bit1 find v(trim1) at=145u
meas tran bit0 find v(trim0) at=145u
let half = const.vdd_val / 2
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print code

wrdata function.txt v(out) v(shout) v(done) v(tp) v(xdut.thr) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
