*-------------------------------------------------------------------------------
* krummenacher.spice  Balanced-pair Krummenacher feedback with leakage sink
*-------------------------------------------------------------------------------
* The pair stays balanced at every leakage: an integrator at INTEG compares
* the FB-side half of the tail with a sink of half of IKRUM and drives the
* leakage sink M4, so CSAOUT rests at VREFK whatever the leakage.
.subckt krummenacher IN FB VREFK IKRUM NBIAS VDD VSS

* VREFK filter
* triode lvt pfet, gate on VSS, well on VREFK rather than VDD: its well
* capacitance would carry VDD ripple into the pair's gate
* about 8 Mohm with 5 pF, corner near 4 kHz
XRVa    VREFK    VSS      vref1    VREFK  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRVb    vref1    VSS      vref2    VREFK  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRVc    vref2    VSS      vref3    VREFK  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRVd    vref3    VSS      VREFKF   VREFK  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
* decoupling: 5 pF gate area
XCV     VSS      VREFKF   VSS      VSS  sky130_fd_pr__nfet_01v8      w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2

* follower bias filter
* triode lvt pfet, well on the line: tens of Mohm with 2 pF
XRNa    NBIAS    VSS      nbf1     NBIAS  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XRNb    nbf1     VSS      NBF      NBIAS  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XCN     VSS      NBF      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2

* level-shift followers
* matched pair of instances; low-Vt 2/2 at 1 uA shifts about 0.55 V with
* body effect, so M2's drain (INTEG, one M4 Vgs) keeps its margin below
* the tail node at ss, 70 C, 1.7 V
XF1     VDD      VREFKF   SHIFTREF VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
XF2     VDD      FB       SHIFTFB  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
* follower sinks: 1 uA, one unit of the ten-unit IBCSA diode
XS1     SHIFTREF NBF      VSS      VSS  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=1
XS2     SHIFTFB  NBF      VSS      VSS  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=1

* IKRUM diode
* two 15 nA units, each lvt 0.42/40 in two stacked 20 um devices;
* the regular nfet at 0.42/20 fails its ss model check at 70 C
XKD1a   IKRUM    IKRUM    kd1_1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKD1b   kd1_1    IKRUM    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKD2a   IKRUM    IKRUM    kd2_1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKD2b   kd2_1    IKRUM    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
* decoupling: 2 pF of lvt gate area, inverted at 0.6 V
XCK     VSS      IKRUM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 m=2
* tail mirror: two units into the PMOS diode
XKM1a   PTAIL    IKRUM    km1_1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKM1b   km1_1    IKRUM    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKM2a   PTAIL    IKRUM    km2_1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKM2b   km2_1    IKRUM    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
* half-tail sink: one unit into the integrator
XKSa    INTEG    IKRUM    ks1      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XKSb    ks1      IKRUM    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1

* tail
* lvt pfet 1/60 in three stacked 20 um devices: overdrive near 0.2 V keeps
* it saturated under the pair at ss, 70 C, 1.7 V; only a quarter of its
* noise reaches IN. The regular pfet's long-channel threshold is near 1 V.
XPDa    PTAIL    PTAIL    pd1      VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XPDb    pd1      PTAIL    pd2      VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XPDc    pd2      PTAIL    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMTa    TAIL     PTAIL    mt1      VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMTb    mt1      PTAIL    mt2      VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMTc    mt2      PTAIL    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
* tail gate decoupled to VDD: 8 pF, corner near 3 kHz
XCT     VDD      PTAIL    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=2

* pair
* lvt pfet 0.42/80 at 15 nA in four stacked 20 um devices: tau_f near
* 4.3 us (0.42/120 gave 5.3 us); wells tied to the common source
XM1a    IN       SHIFTREF m1_1     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM1b    m1_1     SHIFTREF m1_2     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM1c    m1_2     SHIFTREF m1_3     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM1d    m1_3     SHIFTREF TAIL     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM2a    INTEG    SHIFTFB  m2_1     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM2b    m2_1     SHIFTFB  m2_2     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM2c    m2_2     SHIFTFB  m2_3     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM2d    m2_3     SHIFTFB  TAIL     TAIL sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1

* integrator
* 16 pF gate area: slow time constant C/g_m4 near 80 us at 20 nA
XCI     VSS      INTEG    VSS      VSS  sky130_fd_pr__nfet_01v8      w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=5

* leakage sink
* lvt nfet 0.42/120: overdrive about 0.3 V fits under IN at 0.45 V
XM4a    IN       INTEG    m4_1     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM4b    m4_1     INTEG    m4_2     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM4c    m4_2     INTEG    m4_3     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM4d    m4_3     INTEG    m4_4     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM4e    m4_4     INTEG    m4_5     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XM4f    m4_5     INTEG    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
.ends krummenacher
