* Brisk-Strip shaper stability bench: shaper loop gain at codes 0 and 15
*-------------------------------------------------------------------------------
* shaper_stability.spice  Loop gain between SHOUT and SHFB, codes 0 and 15
*-------------------------------------------------------------------------------
* The shaper is this configuration's cell and is simulated from its
* extraction; the core, bias block, comparator and trim DAC come from their
* schematics, joined as in the channel, so CSAOUT is driven by the core's own
* output and SHOUT carries the comparator and the channel's wire estimate.
* The probe sits where the channel ties SHFB to SHOUT, on the amplifier's
* side of the loads. The peaking bits are set here, not from the die's code:
* code 0 shorts every segment (the shortest strings), code 15 opens them all.
* brisk.post_stability computes the margins from the four AC runs.

.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice
.include ../cells/trim_dac.spice
.include sensor.spice
.include static_pins.spice

.param cdet = 5p
.param bits = 0
.param sh_v = 0
.param sh_i = 0

* supply and pins, as in the channel's benches
Vsupply     vdd_src 0      {vdd}
Rsupply     vdd_src VDD    0.5
Iibias      VDD     IBIAS  dc 5u
Iikrum      VDD     IKRUM  dc 30n
Vvref       vref_src 0     dc 0.7
Rvref       vref_src VREF  1k
Vvth        vth_src 0      dc 0.728
Rvth        vth_src VTH    100
Vpk3        pk3_src 0      {bits*vdd}
Vpk2        pk2_src 0      {bits*vdd}
Vpk1        pk1_src 0      {bits*vdd}
Vpk0        pk0_src 0      {bits*vdd}
Rpk3        pk3_src PK3    1k
Rpk2        pk2_src PK2    1k
Rpk1        pk1_src PK1    1k
Rpk0        pk0_src PK0    1k

* the channel, the shaper's loop broken
Xbias       IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcore       IN     CSAOUT CSAOUT VREFK  IKRUM  IBCSA  VDD    0      core
Xshaper     CSAOUT SHO    SHX    VREF   IBSH   PK3    PK2    PK1    PK0    VDD    0      shaper
Xcomparator SHX    THR    OUT    IBCMP  VDD    0      comparator
Xtrim_dac   VTH    THR    TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  IBDAC  VDD    0      trim_dac
Xsensor     IN     0      sensor il=20n cdet={cdet}

* wire estimates: the channel's, and CSAOUT's as well, because the core here
* is its schematic, which holds none of its output wire
Cwin        IN     0      60f
Cwcsa       CSAOUT 0      20f
Cwsh        SHX    0      20f
Cwthr       THR    0      10f
Cwout       OUT    0      10f
Cwvrefk     VREFK  0      10f

* probe
Vsh         SHO    SHX    dc 0 ac {sh_v}
Ish         0      SHX    dc 0 ac {sh_i}

.control
set num_threads=1
set noaskquit
set wr_singlescale

alterparam sh_v = 1
reset
ac dec 40 1 1g
wrdata code0_voltage.txt v(shx) v(sho)

alterparam sh_v = 0
alterparam sh_i = 1
reset
ac dec 40 1 1g
wrdata code0_current.txt i(vsh)

alterparam bits = 1
alterparam sh_i = 0
alterparam sh_v = 1
reset
ac dec 40 1 1g
wrdata code15_voltage.txt v(shx) v(sho)

alterparam sh_v = 0
alterparam sh_i = 1
reset
ac dec 40 1 1g
wrdata code15_current.txt i(vsh)
.endc
.end
