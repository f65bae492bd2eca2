*-------------------------------------------------------------------------------
* comparator.spice  continuous-time comparator with built-in hysteresis
*-------------------------------------------------------------------------------
* Hysteresis comes from the cross-coupled part of the pre-amplifier load:
* cross-coupled over diode W/L sets it. The rising trip point sits half the
* hysteresis above INN.
.subckt comparator INP INN OUT IBCMP VDD VSS

* bias
XMB0  IBCMP  IBCMP VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145   nrs=0.145   m=1
*                       diode for 5 uA
XMB1  PBIAS  IBCMP VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145   nrs=0.145   m=2
*                       10 uA into the PMOS diode
XMB2  PBIAS  PBIAS VDD VDD  sky130_fd_pr__pfet_01v8     w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.0181  nrs=0.0181  m=1
*                       PMOS unit, 10 uA: Vov about 0.15 V for the tail at inputs of 0.9 V

* pre-amplifier
XMT   TAIL   PBIAS VDD VDD  sky130_fd_pr__pfet_01v8     w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  nrd=0.0181  nrs=0.0181  m=6
*                       tail 60 uA: delay at 5 mV overdrive
XM1   A      INP  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=60  l=1.5 ad=17.4  as=17.4  pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 m=1
XM2   B      INN  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=60  l=1.5 ad=17.4  as=17.4  pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 m=1
*                       low-Vt PMOS pair, 90 um2 each for offset: inputs up to 0.9 V at 1.7 V
XM3   A      A    VSS  VSS  sky130_fd_pr__nfet_01v8     w=6   l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58  nrd=0.0483  nrs=0.0483  m=1
XM4   B      B    VSS  VSS  sky130_fd_pr__nfet_01v8     w=6   l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58  nrd=0.0483  nrs=0.0483  m=1
*                       diode loads, 12 um2: area against node speed
XM5   A      B    VSS  VSS  sky130_fd_pr__nfet_01v8     w=6.7  l=2   ad=1.94  as=1.94  pd=13.98  ps=13.98  nrd=0.0433  nrs=0.0433  m=1
XM6   B      A    VSS  VSS  sky130_fd_pr__nfet_01v8     w=6.7  l=2   ad=1.94  as=1.94  pd=13.98  ps=13.98  nrd=0.0433  nrs=0.0433  m=1
*                       cross-coupled loads, 1.12x the diodes: hysteresis

* gain stage
XM7   C1     A    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145   nrs=0.145   m=1
XM8   C      B    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58   nrd=0.145   nrs=0.145   m=1
*                       copies of the load currents, short for speed
XM9   C1     C1   VDD  VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  nrd=0.0363  nrs=0.0363  m=1
XM10  C      C1   VDD  VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  nrd=0.0363  nrs=0.0363  m=1
*                       PMOS mirror: C swings rail to rail

* output
XMN   OUT    C    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58   ps=2.58   nrd=0.29    nrs=0.29    m=1
XMP   OUT    C    VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58   ps=4.58   nrd=0.145   nrs=0.145   m=1
*                       inverter for 20 fF and one kit inverter

.ends comparator
