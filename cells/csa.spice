*-------------------------------------------------------------------------------
* csa.spice  NMOS-input folded-cascode charge amplifier
*-------------------------------------------------------------------------------
* Supply rejection: every line feeding a PMOS gate is held to VDD, every line
* feeding an NMOS gate to VSS. FOLD follows VDD through PCASC; the input's own
* cascode keeps that ripple off the input's drain, whose gate-drain
* capacitance would otherwise carry it into IN as charge.
.subckt csa IN CSAOUT IBCSA VDD VSS

* IBCSA diode
* ten 1 uA units of 4/2; the Krummenacher followers mirror it too
XNB     IBCSA    IBCSA    VSS      VSS      sky130_fd_pr__nfet_01v8      w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   nrd=0.0725 nrs=0.0725 m=10
* NMOS line filter: triode lvt pfet with its well on the line, not on VDD
* near 0.1 V overdrive: tens of Mohm, corner below 1 kHz with 8 pF
XRBa    IBCSA    VSS      rb1      IBCSA    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRBb    rb1      VSS      NBF      IBCSA    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
* decoupling to VSS: 8 pF of lvt gate area, inverted at 0.6 V
XCB     VSS      NBF      VSS      VSS      sky130_fd_pr__nfet_01v8_lvt  w=20   l=20  ad=5.8    as=5.8    pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2

* bias branches
* 10 uA each: fold source diode, PMOS cascode diode
XBP     PBIAS    NBF      VSS      VSS      sky130_fd_pr__nfet_01v8      w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   nrd=0.0725 nrs=0.0725 m=10
XBC     PCASC    NBF      VSS      VSS      sky130_fd_pr__nfet_01v8      w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   nrd=0.0725 nrs=0.0725 m=10

* fold source diode
* one unit of the fold source with its degeneration strip
* res_high_po at the kit width 0.69 (1 um has no generator): l=32.1
* keeps the w=1 l=47 value, 15.64 kohm at tt, within 0.1%
XRPD    VDD      pbs      VSS      sky130_fd_pr__res_high_po    w=0.69 l=32.1  m=1
XPB     PBIAS    PBIAS    pbs      VDD      sky130_fd_pr__pfet_01v8_lvt  w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.0181 nrs=0.0181 m=1
* fold source gate filter to VDD: the mirror ratio multiplies its noise
* gate on VSS: about 1 Mohm a device; 30 pF puts the corner near 3 kHz
XRPa    PBIAS    VSS      rp1      VDD      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRPb    rp1      VSS      rp2      VDD      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRPc    rp2      VSS      PBF      VDD      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
* decoupling to VDD: 30 pF of lvt gate area, inverted at 0.8 V (the regular
* pfet is depleted there and gives a third); three hundred times the
* filter's gate capacitance to VSS, so PBF follows VDD within 0.3%
XCP     VDD      PBF      VDD      VDD      sky130_fd_pr__pfet_01v8_lvt  w=20   l=20  ad=5.8    as=5.8    pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=9

* PMOS cascode bias: weak diode, about 1.05 V below VDD; FOLD then rests
* 0.45 V below VDD, room for the fold source and for the cascode
XPC     PCASC    PCASC    VDD      VDD      sky130_fd_pr__pfet_01v8_lvt  w=1    l=1   ad=0.29  as=0.29  pd=2.58   ps=2.58   nrd=0.29   nrs=0.29   m=1
* decoupling to VDD: 3 pF on the diode's 30 kohm, corner near 2 MHz
XCC     VDD      PCASC    VDD      VDD      sky130_fd_pr__pfet_01v8      w=20   l=10  ad=5.8    as=5.8    pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2

* NMOS cascode bias: weak diode fed from the fold source line
* the load cascode's gate and, filtered, the input cascode's
XNCS    NCASC    PBF      ncs      VDD      sky130_fd_pr__pfet_01v8_lvt  w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.0181 nrs=0.0181 m=1
XRNC    VDD      ncs      VSS      sky130_fd_pr__res_high_po    w=0.69 l=32.1  m=1
XNC     NCASC    NCASC    VSS      VSS      sky130_fd_pr__nfet_01v8      w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58   nrd=0.29   nrs=0.29   m=1
* decoupling to VSS: 2 pF
XCNC    VSS      NCASC    VSS      VSS      sky130_fd_pr__nfet_01v8      w=20   l=6   ad=5.8    as=5.8    pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2
* input cascode gate filter: the diode's 1/f would reach DIN and the
* input's drain conductance; triode lvt pfet, well on the line, 8 pF
XRCa    NCASC    VSS      rc1      NCASC    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRCb    rc1      VSS      rc2      NCASC    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRCc    rc2      VSS      NCF      NCASC    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XCNF    VSS      NCF      VSS      VSS      sky130_fd_pr__nfet_01v8      w=20   l=20  ad=5.8    as=5.8    pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2

* input
* lvt nfet 600/0.5: 300 um2 for 1/f (corner near 16 kHz, the regular
* nfet's is above 1 MHz); about 300 uA, IN rests near 0.5 V
XIN     DIN      IN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt  w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58  nrd=0.0145 nrs=0.0145 m=30
* input cascode: holds DIN near 0.3 V; wide and short for a pole near 1 GHz
XIC     FOLD     NCF      DIN      VSS      sky130_fd_pr__nfet_01v8      w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58  nrd=0.0145 nrs=0.0145 m=5

* fold source
* 33 units, each degenerated by one strip: 0.15 V of degeneration
* cuts its gain from gate line and supply to a third
XRPF    VDD      pfs      VSS      sky130_fd_pr__res_high_po    w=0.69 l=32.1  m=33
XPF     FOLD     PBF      pfs      VDD      sky130_fd_pr__pfet_01v8_lvt  w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.0181 nrs=0.0181 m=33
* PMOS cascode: 30 uA; short for gm against the fold node's capacitance
XPK     CSAOUT   PCASC    FOLD     VDD      sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.0181 nrs=0.0181 m=3

* cascoded NMOS load
* three units of the IBCSA diode: 30 uA
XNK     CSAOUT   NCASC    NSRC     VSS      sky130_fd_pr__nfet_01v8      w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  nrd=0.0362 nrs=0.0362 m=1
XNL     NSRC     NBF      VSS      VSS      sky130_fd_pr__nfet_01v8      w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   nrd=0.0725 nrs=0.0725 m=30

* output load
* 1 pF MIM, bottom plate on VSS: sets the crossover below the fold and
* input cascode poles, bonded and unbonded
XCL     CSAOUT   VSS      sky130_fd_pr__cap_mim_m3_1   w=22.2 l=22.2 m=1
.ends csa
