* Brisk-Strip model bench: block responses for the model's parameters
*-------------------------------------------------------------------------------
* model_blocks.spice  Core, shaper and comparator responses
*-------------------------------------------------------------------------------
* Run by brisk.model_bench, which puts the corner's models and the cells in
* front of it and fits every parameter of the Verilog-A model from the tables
* written here; no parameter of the model is typed in. Three circuits share
* the run: the core with the shaper as its load (2 fC for the gain and both
* decay time constants, 60 fC for the discharge current, 150 fC for the
* output limit), the shaper driven by ideal steps (gain, time constants,
* limits) and the comparator on a slow triangle (hysteresis).

.include sensor.spice
.include supply.spice

* core in place, loaded as in the channel
Xbias    IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcore    IN     CSAOUT CSAOUT VREFK  IKRUM  IBCSA  VDD    0      core
Xshaper  CSAOUT SHOUT  SHOUT  VREF   IBSH   PK3    PK2    PK1    PK0    VDD    0      shaper
Xcmpload SHOUT  VTH    OUT    IBCMP  VDD    0      comparator
Rdac     IBDAC  0      500k
Cwin     IN     0      60f
Cwsh     SHOUT  0      20f
Cwvrefk  VREFK  0      10f
Xsensor  IN     0      sensor il=20n
Xsmall   IN     0      hit q=2f   t0=5u
Xlarge   IN     0      hit q=60f  t0=150u
Xhuge    IN     0      hit q=150f t0=190u

* second bias block for the stand-alone circuits
Iibias2  VDD    IBIAS2 dc 5u
Xbias2   IBIAS2 VREFK2 IBCSA2 IBSH2  IBCMP2 IBDAC2 VDD    0      bias
Rcsa2    IBCSA2 0      50k
Rdac2    IBDAC2 0      500k

* shaper: a 2 fC-sized step at 5 us, then steps into both limits
.param sstep = 13.4m
Vstep    STEPIN 0      pwl(0 1 5u 1 5.02u {1 - sstep} 60u {1 - sstep} 60.02u {0.5 - sstep} 100u {0.5 - sstep} 100.02u 1.5 230u 1.5)
Xshaper2 STEPIN SHOUT2 SHOUT2 VREF   IBSH2  PK3    PK2    PK1    PK0    VDD    0      shaper
Cwsh2    SHOUT2 0      20f

* comparator: slow triangle about a fixed INN
Vinn     INN3   0      0.745
Vinp     INP3   0      pwl(0 0.70 110u 0.70 150u 0.80 190u 0.70)
Xcmp3    INP3   INN3   OUT3   IBCMP2 VDD    0      comparator
Cout3    OUT3   0      20f

.control
set noaskquit
set num_threads=1
save v(in) v(csaout) v(stepin) v(shout2) v(inp3) v(out3)
op
print v(in) v(csaout)
tran 10n 230u
wrdata model_core.txt v(in) v(csaout)
wrdata model_shaper.txt v(stepin) v(shout2)
wrdata model_comparator.txt v(inp3) v(out3)
.endc
.end
