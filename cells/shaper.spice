*-------------------------------------------------------------------------------
* shaper.spice  CR-RC shaper: MIM differentiator, active RC integrator
*-------------------------------------------------------------------------------
* Time constants about 478 ns each: with the charge amplifier's 4.5 us decay
* and Rf's distributed substrate capacitance the channel peaks near 490 ns.
* Gain Rf/R1 = 7.7 gives about 20 mV/fC after the ballistic deficit.
* The noise of R1 is kT/C1 noise and sets the shaper's share of ENC: C1 is
* as large as the charge amplifier's load allows.
.subckt shaper CSAOUT SHOUT SHFB VREF IBSH VDD VSS

* differentiator
XC1   CSAOUT DIFF       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
*                       1 pF: load on CSAOUT kept near 1 pF
XR1a  DIFF   R1A  VSS   sky130_fd_pr__res_high_po  w=0.35 l=118.8 m=1
XR1b  R1A    R1B  VSS   sky130_fd_pr__res_high_po  w=0.35 l=118.8 m=1
XR1c  R1B    R1C  VSS   sky130_fd_pr__res_high_po  w=0.35 l=118.8 m=1
XR1d  R1C    SUM  VSS   sky130_fd_pr__res_high_po  w=0.35 l=118.8 m=1
*                       477 kohm in four pieces: 478 ns with C1

* integrator feedback
XCf   SUM    SHFB       sky130_fd_pr__cap_mim_m3_1 w=7.89 l=7.89 m=1
*                       129 fF: 475 ns with Rf
XRfa  SUM    RF1  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfb  RF1    RF2  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfc  RF2    RF3  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfd  RF3    RF4  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfe  RF4    RF5  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRff  RF5    RF6  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfg  RF6    RF7  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfh  RF7    RF8  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfi  RF8    RF9  VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfj  RF9    RF10 VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfk  RF10   RF11 VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
XRfl  RF11   SHFB VSS   sky130_fd_pr__res_high_po  w=0.35 l=307.6 m=1
*                       3.69 Mohm in twelve pieces spreads its substrate capacitance

* bias
XMB0  IBSH   IBSH VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 m=1
*                       diode for 5 uA: Vov about 0.15 V
XMB1  PBIAS  IBSH VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 m=2
*                       10 uA into the PMOS diode
XMB2  PBIAS  PBIAS VDD VDD  sky130_fd_pr__pfet_01v8 w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 m=1
*                       PMOS unit, 10 uA: Vov about 0.2 V for the tail's headroom at 1.7 V

* input stage
XMT   TAIL   PBIAS VDD VDD  sky130_fd_pr__pfet_01v8 w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 m=4
*                       tail 40 uA
XM1   D1     SUM  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=1
XM2   X      VREF TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 m=1
*                       low-Vt PMOS pair: the standard one needs 1.1 V of Vsg
XM3   D1     D1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=6   l=4   ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 m=1
XM4   X      D1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=6   l=4   ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 m=1
*                       mirror load, 20 uA each: 1/f of a short load was half the shaper's noise

* output stage
XM5   SHOUT  X    VSS  VSS  sky130_fd_pr__nfet_01v8 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58  nrd=0.0967 nrs=0.0967 m=5
*                       100 uA; X sits 0.2 V below D1: SHOUT rests about 4 mV below VREF
XM6   SHOUT  PBIAS VDD VDD  sky130_fd_pr__pfet_01v8 w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 m=10
*                       100 uA: swing to VDD - 0.2 V
XCc   X      CZ         sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
*                       Miller 1 pF
XRz   CZ     SHOUT VSS  sky130_fd_pr__res_high_po  w=1    l=5    m=1
*                       nulling resistor near 1/gm of the output device

.ends shaper
