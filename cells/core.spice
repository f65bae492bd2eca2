*-------------------------------------------------------------------------------
* core.spice  Charge amplifier with Krummenacher feedback and Cf
*-------------------------------------------------------------------------------
.include csa.spice
.include krummenacher.spice

.subckt core IN CSAOUT FB VREFK IKRUM IBCSA VDD VSS
Xcsa    IN       CSAOUT   IBCSA    VDD      VSS      csa
Xkrum   IN       FB       VREFK    IKRUM    IBCSA    VDD      VSS      krummenacher
* feedback capacitor: 150 fF, 6.7 mV/fC; bottom plate on FB
XCf     IN       FB       sky130_fd_pr__cap_mim_m3_1   w=8.6 l=8.6 m=1
.ends core
