* Brisk-Strip trim bench: the logic's search, then the charge that fires
*-------------------------------------------------------------------------------
* trim.spice  Trimmed and untrimmed threshold of one mismatch sample
*-------------------------------------------------------------------------------
* Run by brisk.trim_bench, which puts the corner's models and the cells in
* front of it. One ngspice session holds one mismatch sample across every
* reset: the logic searches with one injection per step, then a sensor hit
* is bisected for the smallest charge that fires, first with the code reached
* held on TRIM, then at code 16 with the search never started. The search is
* run once more at the end and must reach the same code. Noise-free
* transients.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include logic.spice

.param qtest  = 0
.param thit   = 127u
.csparam vdd_val = {vdd}

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xtest    IN 0 hit q={qtest} t0={thit}

.control
set noaskquit
save v(out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let half = const.vdd_val / 2
set half = "$&half"

* code reached by the search
reset
tran 10n 126u 0 20n
meas tran done_level find v(done) at=125u
meas tran bit4 find v(trim4) at=125u
meas tran bit3 find v(trim3) at=125u
meas tran bit2 find v(trim2) at=125u
meas tran bit1 find v(trim1) at=125u
meas tran bit0 find v(trim0) at=125u
if done_level lt $half
  echo "Error: the trim search did not finish by 125 us"
end
let code = 16*(bit4 gt $half) + 8*(bit3 gt $half) + 4*(bit2 gt $half) + 2*(bit1 gt $half) + (bit0 gt $half)
print code
set code = "$&code"

* bisection at the code reached, held on TRIM through the logic's buffers
alterparam tstart = 1
alterparam hold = 1
alterparam preset = $code
alterparam thit = 5u
set lo = 1.0e-15
set hi = 3.0e-15
repeat 8
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam qtest = $mid
  reset
  tran 10n 11u 0 20n
  meas tran held4 find v(trim4) at=4u
  meas tran held3 find v(trim3) at=4u
  meas tran held2 find v(trim2) at=4u
  meas tran held1 find v(trim1) at=4u
  meas tran held0 find v(trim0) at=4u
  let held = 16*(held4 gt $half) + 8*(held3 gt $half) + 4*(held2 gt $half) + 2*(held1 gt $half) + (held0 gt $half)
  if held ne $code
    echo "Error: TRIM does not hold the code reached"
  end
  meas tran fired max v(out) from=5u to=10u
  if fired gt $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let threshold_e = ($lo + $hi) / 2 / 1.602176634e-19
print threshold_e

* the search once more
alterparam hold = 0
alterparam tstart = 2u
alterparam qtest = 0
reset
tran 10n 126u 0 20n
meas tran again4 find v(trim4) at=125u
meas tran again3 find v(trim3) at=125u
meas tran again2 find v(trim2) at=125u
meas tran again1 find v(trim1) at=125u
meas tran again0 find v(trim0) at=125u
let again = 16*(again4 gt $half) + 8*(again3 gt $half) + 4*(again2 gt $half) + 2*(again1 gt $half) + (again0 gt $half)
if again ne $code
  echo "Error: the search reached another code in a repeated run"
end

* bisection at code 16: the search never starts
alterparam tstart = 1
set lo = 0.4e-15
set hi = 4.4e-15
repeat 8
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam qtest = $mid
  reset
  tran 10n 11u 0 20n
  meas tran fired max v(out) from=5u to=10u
  if fired gt $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let threshold0_e = ($lo + $hi) / 2 / 1.602176634e-19
print threshold0_e
.endc
.end
