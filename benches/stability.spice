* Brisk-Strip stability bench: loop gain of the charge amplifier and shaper
*-------------------------------------------------------------------------------
* stability.spice  Double-injection loop gain at two breaks
*-------------------------------------------------------------------------------
* The blocks are joined as in the channel, with each loop broken between an
* amplifier's output and its feedback network by a probe: a series voltage
* source and a shunt current source. Each loop takes two AC runs; the third
* pair repeats the charge amplifier with the input unbonded (no sensor
* capacitance). brisk.post_stability computes the loop gains and margins.

.include sensor.spice
.include supply.spice
.include static_pins.spice

.param cdet = 5p
.param csa_v = 0
.param csa_i = 0
.param sh_v  = 0
.param sh_i  = 0

* the channel, loops broken
Xbias       IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcore       IN     CSAO   CSAX   VREFK  IKRUM  IBCSA  VDD    0      core
Xshaper     CSAX   SHO    SHX    VREF   IBSH   PK3    PK2    PK1    PK0    VDD    0      shaper
Xcomparator SHX    THR    OUT    IBCMP  VDD    0      comparator
Xtrim_dac   VTH    THR    TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  IBDAC  VDD    0      trim_dac
Xinjector   TP     VTP    IN     VDD    0      injector
Xsensor     IN     0      sensor il=20n cdet={cdet}

* wire estimates, as in the channel
Cwin        IN     0      60f
Cwsh        SHX    0      20f
Cwthr       THR    0      10f
Cwvrefk     VREFK  0      10f

* probes
Vcsa        CSAO   CSAX   dc 0 ac {csa_v}
Icsa        0      CSAX   dc 0 ac {csa_i}
Vsh         SHO    SHX    dc 0 ac {sh_v}
Ish         0      SHX    dc 0 ac {sh_i}

.control
set noaskquit
set wr_singlescale

alterparam csa_v = 1
reset
ac dec 40 1 1g
wrdata csa_voltage.txt v(csax) v(csao)

alterparam csa_v = 0
alterparam csa_i = 1
reset
ac dec 40 1 1g
wrdata csa_current.txt i(vcsa)

alterparam csa_i = 0
alterparam sh_v = 1
reset
ac dec 40 1 1g
wrdata shaper_voltage.txt v(shx) v(sho)

alterparam sh_v = 0
alterparam sh_i = 1
reset
ac dec 40 1 1g
wrdata shaper_current.txt i(vsh)

alterparam sh_i = 0
alterparam cdet = 0
alterparam csa_v = 1
reset
ac dec 40 1 1g
wrdata unbonded_voltage.txt v(csax) v(csao)

alterparam csa_v = 0
alterparam csa_i = 1
reset
ac dec 40 1 1g
wrdata unbonded_current.txt i(vcsa)
.endc
.end
