* Brisk-Strip core stability bench: charge-amplifier loop gain on the core alone
*-------------------------------------------------------------------------------
* core_stability.spice  Loop gain between CSAOUT and FB, input unbonded
*-------------------------------------------------------------------------------
* The probe of the channel's stability bench sits between the core's CSAOUT
* and FB ports. The bias block and the shaper are the channel's, from their
* schematics, so the core sees its own bias lines and the shaper's input.
* brisk.post_stability computes the margin from the two AC runs.
*
* IN is unbonded: no strip, so neither its capacitance nor its leakage, and
* only the channel's wire estimate remains. The injector's 10 fF is left off
* IN as well, because more input capacitance only raises the margin.

.include ../cells/bias.spice
.include ../cells/shaper.spice
.include die_code.spice

.param csa_v = 0
.param csa_i = 0

* supply and pins, as in the channel's benches
Vsupply     vdd_src 0     {vdd}
Rsupply     vdd_src VDD   0.5
Iibias      VDD    IBIAS  dc 5u
Iikrum      VDD    IKRUM  dc 30n
Vvref       vrefs  0      dc 0.7
Rvref       vrefs  VREF   1k
Vpk3        pk3s   0      {pk3*vdd}
Vpk2        pk2s   0      {pk2*vdd}
Vpk1        pk1s   0      {pk1*vdd}
Vpk0        pk0s   0      {pk0*vdd}
Rpk3        pk3s   PK3    1k
Rpk2        pk2s   PK2    1k
Rpk1        pk1s   PK1    1k
Rpk0        pk0s   PK0    1k

* the core between its bias block and the shaper
Xbias       IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcore       IN     CSAO   CSAX   VREFK  IKRUM  IBCSA  VDD    0      core
Xshaper     CSAX   SHOUT  SHOUT  VREF   IBSH   PK3    PK2    PK1    PK0    VDD    0      shaper

* wire estimates: IN and VREFK as in the channel; CSAOUT's as well, because
* the shaper here is its schematic, which holds none of its input wire
Cwin        IN     0      60f
Cwcsa       CSAX   0      20f
Cwvrefk     VREFK  0      10f

* probe
Vcsa        CSAO   CSAX   dc 0 ac {csa_v}
Icsa        0      CSAX   dc 0 ac {csa_i}

.control
set num_threads=1
set noaskquit
set wr_singlescale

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
