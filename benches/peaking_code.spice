* Brisk-Strip peaking code bench: the code nearest 500 ns, searched at 27 C
*-------------------------------------------------------------------------------
* peaking_code.spice  Bisection of the peaking code on the core and shaper
*-------------------------------------------------------------------------------
* Run by brisk.peaking_code, which puts the corner's models and the cells in
* front of it. The corner's process, passives and supply are kept and the
* temperature is set to 27 C, the temperature the code table is chosen for.
* Each trial sets a code, runs one 4 fC hit and writes SHOUT; the code goes
* up while the peaking time is below the target. The peak is the largest
* sample refined by a parabola through its neighbours, as brisk.waves.peak
* takes it, so the script can repeat every decision from the written files.
* The trim DAC and the injector are left out, so IBDAC stays open and the
* comparator's threshold input sits on the VTH pin, as at trim code 16.

* A later .temp replaces the header's and survives alterparam and reset; option temp in .control is lost at reset
.temp 27

.include sensor.spice
.include supply.spice

.param thit = 0.5u
.param tend = 3.5u
.param target = 500n
.csparam thit_val = {thit}
.csparam tend_val = {tend}
.csparam target_val = {target}
.csparam code_table = {pk_die}
.csparam rc_table = {rc_die}

* blocks of the channel
Xbias       IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcore       IN     CSAOUT CSAOUT VREFK  IKRUM  IBCSA  VDD    0      core
Xshaper     CSAOUT SHOUT  SHOUT  VREF   IBSH   PK3    PK2    PK1    PK0    VDD    0      shaper
Xcomparator SHOUT  VTH    OUT    IBCMP  VDD    0      comparator

* wire estimates, as in the channel
Cwin        IN     0      60f
Cwsh        SHOUT  0      20f
Cwout       OUT    0      10f
Cwvrefk     VREFK  0      10f

Xsensor     IN     0      sensor il=20n
Xhit        IN     0      hit q=4f t0={thit}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set numdgt=15
save v(shout)
print code_table rc_table thit_val

* the die's code from the table
tran 1n $&tend_val 0 1n
wrdata peaking_code_table.txt v(shout)

* bisection for the lowest code that reaches the target
set lo = 0
set hi = 16
while $lo < $hi
  let mid = floor(($lo + $hi) / 2)
  set mid = "$&mid"
  alterparam pk = $mid
  reset
  tran 1n $&tend_val 0 1n
  wrdata peaking_code_{$mid}.txt v(shout)

  * largest sample and its neighbours
  let top = vecmax(v(shout))
  let index = vecmax((v(shout) ge top) * vector(length(v(shout))))
  if index < 1 or index > length(v(shout)) - 2
    echo "Error: the peak of code $mid lies at the edge of the run"
  end
  let before = index - 1
  let after = index + 1
  set i0 = "$&before"
  set i1 = "$&index"
  set i2 = "$&after"
  let t0 = time[$i0]
  let t1 = time[$i1]
  let t2 = time[$i2]
  let v0 = v(shout)[$i0]
  let v1 = v(shout)[$i1]
  let v2 = v(shout)[$i2]

  * vertex of the parabola through them
  let denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
  let a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
  let b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
  let tpeak = t1
  if a < 0
    let vertex = -b / (2 * a)
    if vertex ge t0 and vertex le t2
      let tpeak = vertex
    end
  end
  let peaking = tpeak - thit_val
  echo "trial $mid $&peaking"

  if peaking ge target_val
    set hi = "$mid"
  else
    let next = $mid + 1
    set lo = "$&next"
  end
end
echo "first_reaching = $lo"
.endc
.end
