*-------------------------------------------------------------------------------
* column.spice  Channel column: the drawn core and shaper abutted
*-------------------------------------------------------------------------------
* The tracks run the column's length; lines that no block here uses (VTH,
* VTP, TP, TRIM, IBIAS) are ports with nothing on them. FB and SHFB stay
* apart from CSAOUT and SHOUT, as on the blocks.
.include core.spice
.include shaper.spice

.subckt column IN FB CSAOUT SHOUT SHFB VREFK IBCSA IBSH VTH VTP VREF PK3 PK2 PK1 PK0 TP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS IKRUM VDD VSS
Xcore       IN     CSAOUT FB     VREFK  IKRUM  IBCSA  VDD    VSS    core
Xshaper     CSAOUT SHOUT  SHFB   VREF   IBSH   PK3    PK2    PK1    PK0    VDD    VSS    shaper
.ends column
