* Brisk-Strip function bench: trim by the logic, then a train of hits
*-------------------------------------------------------------------------------
* function.spice  Whole channel with its trim logic, 20 nA leakage
*-------------------------------------------------------------------------------
* The logic trims the threshold at the corner's own test charge q_tp with one
* injection per step, then sensor hits of known charge arrive 20 us or more
* apart. Hits at 0.85 and 1.15 times q_tp bracket the trim point, so a search
* that ends at the wrong code shows as a wrong outcome. A hit below q_tp must
* not fire; every other hit must fire exactly once. brisk.post_function counts
* wrong outcomes, takes the peaking time of the 4 fC hit at the die's code and
* of a lone 4 fC hit at the reset code, and compares SHOUT before each test
* pulse with SHOUT before the first, in steps of the trim DAC read from THR at
* the codes the search tried.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include logic.spice

.csparam vdd_val = {vdd}

* test charge: the injector's Cinj (w = l = 2.09 um) as the kit's MIM model
* computes it, times VTP (0.2 V)
.param cinj  = {sw_cap_mim_ca*(2.09 + sw_cap_mim_dw*1e6)*(2.09 + sw_cap_mim_dw*1e6)}
.param q_tp  = {0.2*cinj}
.csparam q_tp_val = {q_tp}

* reset-code probe: no charge until the last run sets it
.param q_probe = 0

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n

* hit train
Xhit1    IN 0 hit q={0.85*q_tp} t0=150u
Xhit2    IN 0 hit q={1.15*q_tp} t0=170u
Xhit3    IN 0 hit q=0.8f         t0=190u
Xhit4    IN 0 hit q=3f           t0=210u
Xhit5    IN 0 hit q=4f           t0=230u
Xhit6    IN 0 hit q=10f          t0=250u
Xhit7    IN 0 hit q=30f          t0=270u
Xhit8    IN 0 hit q=100f         t0=295u
Xprobe   IN 0 hit q={q_probe}    t0=2u

.control
set noaskquit
set wr_singlescale
save v(out) v(shout) v(done) v(tp) v(xdut.thr) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5n 340u 0 20n

* code reached by the logic
meas tran bit4 find v(trim4) at=145u
meas tran bit3 find v(trim3) at=145u
meas tran bit2 find v(trim2) at=145u
meas tran bit1 find v(trim1) at=145u
meas tran bit0 find v(trim0) at=145u
let half = const.vdd_val / 2
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print code

let q_tp_fc = const.q_tp_val * 1e15
print q_tp_fc

wrdata function.txt v(out) v(shout) v(done) v(tp) v(xdut.thr) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* reset code, the probe alone
* The start pulse is moved past the end so that no test pulse lands on the
* probe's shaped pulse.
alterparam pk = 6
alterparam tstart = 1
alterparam q_probe = 4f
reset
tran 5n 5.5u 0 20n
wrdata function_default.txt v(shout)
.endc
.end
