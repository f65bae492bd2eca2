*-------------------------------------------------------------------------------
* injector.spice  Test-charge injector onto the channel input
*-------------------------------------------------------------------------------
* A rising TP moves the bottom plate of Cinj from VSS to VTP and puts
* +Cinj*VTP into INJ; a falling TP takes it back out. Both switches are NMOS
* because VTP (0.2 V) is too low for a PMOS to pass.

.subckt injector TP VTP INJ VDD VSS

* TP buffer: kit inverters give both phases
Xinv1  TP     VSS    VSS    VDD   VDD   tpb    sky130_fd_sc_hd__inv_1
Xinv2  tpb    VSS    VSS    VDD   VDD   tpd    sky130_fd_sc_hd__inv_1

* switches, minimum size: their charge lands on the bottom plate, not on INJ
XMSA   bottom tpd    VTP    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69  m=1
XMSB   bottom tpb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69  m=1

* Cinj, 10 fF: 2 fC at VTP = 0.2 V; top plate on INJ
XCinj  INJ    bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=1

* wire estimate
Cwbot  bottom VSS    2f

.ends injector
