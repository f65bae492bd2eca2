*-------------------------------------------------------------------------------
* channel.spice  Brisk-Strip readout channel, top level
*-------------------------------------------------------------------------------
* The blocks are defined in their own files, which the sign-off configuration
* lists as cells; this file only joins them. FB and SHFB are tied to the
* outputs here and kept apart only in the stability bench.

.subckt channel IN OUT SHOUT VDD VSS IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0

Xbias       IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    VSS    bias
Xcore       IN     CSAOUT CSAOUT VREFK  IKRUM  IBCSA  VDD    VSS    core
Xshaper     CSAOUT SHOUT  SHOUT  VREF   IBSH   PK3    PK2    PK1    PK0    VDD    VSS    shaper
Xcomparator SHOUT  THR    OUT    IBCMP  VDD    VSS    comparator
Xtrim_dac   VTH    THR    TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  IBDAC  VDD    VSS    trim_dac
Xinjector   TP     VTP    IN     VDD    VSS    injector

* wire estimates of the blocks not drawn yet
* IN: the bond pad and the injector's wire at the sensor end
* SHOUT, THR, OUT: the comparator and its trim DAC
* VREFK: the bias block beside the core
Cwin        IN     VSS    60f
Cwsh        SHOUT  VSS    20f
Cwthr       THR    VSS    10f
Cwout       OUT    VSS    10f
Cwvrefk     VREFK  VSS    10f

.ends channel
