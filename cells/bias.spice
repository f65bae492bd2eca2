*-------------------------------------------------------------------------------
* bias.spice  Bias currents and VREFK from the IBIAS pin
*-------------------------------------------------------------------------------
* Unit PMOS source: 1 uA at about 0.35 V overdrive, long for output resistance.
* Copies of the unit share one mismatch draw through m; the lines feed
* different blocks, so their matching does not matter.

.subckt bias IBIAS VREFK IBCSA IBSH IBCMP IBDAC VDD VSS

* input diode, 5 uA
XMN0   IBIAS  IBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8 w=5    l=4   ad=1.45  as=1.45  pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 m=1
XMN1   pgate  IBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8 w=5    l=4   ad=1.45  as=1.45  pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 m=1

* PMOS diode, five units
XMP0   pgate  pgate  VDD    VDD   sky130_fd_pr__pfet_01v8 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  m=5

* gate filter: 1/f of the diode would reach every block
* NMOS in triode: the gate node sits near 0.5 V, where a PMOS pass device is off
XMR0   pgate  VDD    pfilt  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=10  ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69  m=1
XMC0   VDD    pfilt  VDD    VDD   sky130_fd_pr__pfet_01v8 w=10   l=10  ad=2.9   as=2.9   pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 m=1

* block currents, in units of 1 uA
XMP1   IBCSA  pfilt  VDD    VDD   sky130_fd_pr__pfet_01v8 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  m=10
XMP2   IBSH   pfilt  VDD    VDD   sky130_fd_pr__pfet_01v8 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  m=5
XMP3   IBCMP  pfilt  VDD    VDD   sky130_fd_pr__pfet_01v8 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  m=5
XMP4   IBDAC  pfilt  VDD    VDD   sky130_fd_pr__pfet_01v8 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  m=1
XMP5   vkstk  pfilt  VDD    VDD   sky130_fd_pr__pfet_01v8 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  m=2

* VREFK: two stacked low-Vt NMOS diodes at 2 uA, about 1.0 V
* Near weak inversion (W/L = 8), so VREFK falls with temperature as the core's
* follower Vgs does, keeping the Krummenacher pair's gates near 0.3 V.
XMK1   vkstk  vkstk  vkmid  VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 m=1
XMK2   vkmid  vkmid  VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 m=1

* VREFK filter: triode stack and MOS capacitor, corner about 10 kHz
* Low-Vt: the plain nfet_01v8 at 0.42/20 stops ngspice at ss (negative Pclm).
XMR1   vkstk  VDD    vkr1   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69  m=1
XMR2   vkr1   VDD    vkr2   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69  m=1
XMR3   vkr2   VDD    VREFK  VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69  m=1
XMC1   VSS    VREFK  VSS    VSS   sky130_fd_pr__nfet_01v8 w=20   l=20  ad=5.8   as=5.8   pd=40.58 ps=40.58 nrd=0.015 nrs=0.015 m=1

.ends bias
