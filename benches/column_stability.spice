* Brisk-Strip column stability bench: charge-amplifier loop gain with the drawn shaper
*-------------------------------------------------------------------------------
* column_stability.spice  Loop gain between CSAOUT and FB on the drawn column
*-------------------------------------------------------------------------------
* The column (core and shaper abutted, with the tracks over them) is one
* extracted cell; the bias block, comparator and trim DAC come from their
* schematics. The probe sits between the column's CSAOUT and FB ports, so the
* drawn shaper loads the amplifier's side. brisk.post_stability computes the
* margins with the strip bonded (5 pF, 20 nA) and unbonded.

.include ../cells/bias.spice
.include ../cells/comparator.spice
.include ../cells/trim_dac.spice
.include sensor.spice
.include die_code.spice

.param cdet  = 5p
.param il    = 20n
.param csa_v = 0
.param csa_i = 0

* supply and pins, as in the channel's benches
Vsupply     vdd_src 0      {vdd}
Rsupply     vdd_src VDD    0.5
Iibias      VDD     IBIAS  dc 5u
Iikrum      VDD     IKRUM  dc 30n
Vvref       vref_s  0      dc 0.7
Rvref       vref_s  VREF   1k
Vvth        vth_s   0      dc 0.728
Rvth        vth_s   VTH    100
Vvtp        vtp_s   0      dc 0.2
Rvtp        vtp_s   VTP    1k
Rtp         TP      0      1k
Rtrim4      VDD     TRIM4  1k
Rtrim3      TRIM3   0      1k
Rtrim2      TRIM2   0      1k
Rtrim1      TRIM1   0      1k
Rtrim0      TRIM0   0      1k
Vpk3        pk3_s   0      {pk3*vdd}
Vpk2        pk2_s   0      {pk2*vdd}
Vpk1        pk1_s   0      {pk1*vdd}
Vpk0        pk0_s   0      {pk0*vdd}
Rpk3        pk3_s   PK3    1k
Rpk2        pk2_s   PK2    1k
Rpk1        pk1_s   PK1    1k
Rpk0        pk0_s   PK0    1k

* the column between the bias block and the comparator
Xbias       IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcolumn     IN     CSAX   CSAO   SHOUT  SHOUT  VREFK  IBCSA  IBSH   VTH    VTP    VREF   PK3    PK2    PK1    PK0
+           TP     TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  IBIAS  IKRUM  VDD    0      column
Xcomparator SHOUT  THR    OUT    IBCMP  VDD    0      comparator
Xtrim_dac   VTH    THR    TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  IBDAC  VDD    0      trim_dac
Xsensor     IN     0      sensor il={il} cdet={cdet}
Cload       OUT    0      20f

* wire estimates of the blocks not drawn yet
Cwin        IN     0      60f
Cwsh        SHOUT  0      20f
Cwthr       THR    0      10f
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
wrdata csa_voltage.txt v(csax) v(csao)

alterparam csa_v = 0
alterparam csa_i = 1
reset
ac dec 40 1 1g
wrdata csa_current.txt i(vcsa)

alterparam csa_i = 0
alterparam cdet = 0
alterparam il = 0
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
