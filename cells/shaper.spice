*-------------------------------------------------------------------------------
* shaper.spice  CR-RC shaper with a 4-bit peaking setting
*-------------------------------------------------------------------------------
* Time constants about 478 ns each at the reset code 6: with the charge
* amplifier's 4.5 us decay and Rf's substrate capacitance the channel peaks
* near 500 ns at tt. Gain Rf/R1 = 7.7 gives about 20 mV/fC after the
* ballistic deficit. The noise of R1 is kT/C1 noise and sets the shaper's
* share of ENC: C1 is as large as the charge amplifier's load allows.
*
* PK[3:0] scales R1 and Rf together. Each string is a fixed part and binary
* segments of unit strips at its SUM end, a segment shorted while its bit is
* low; one R1 unit is 1/27 of the reset value, so the codes run from 0.77 to
* 1.32 of it. Rf's substrate capacitance takes more off Cf the longer Rf is,
* and a shorted Rf segment leaves its own on a node inside the string, so
* Rf's unit is 1/21 of its reset value and its bit-3 strips are 9% longer,
* sized from peaking sweeps at tt, ss_hot and ff_cold.
.subckt shaper CSAOUT SHOUT SHFB VREF IBSH PK3 PK2 PK1 PK0 VDD VSS

* differentiator
XC1     CSAOUT  DIFF         sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
*                            1 pF: load on CSAOUT kept near 1 pF

* R1 string, 17.68 kohm units: 21 fixed + 6 at the reset code = 477 kohm
* R1 fixed, 21 units
XR1F1   DIFF    R1F1    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F2   R1F1    R1F2    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F3   R1F2    R1F3    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F4   R1F3    R1F4    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F5   R1F4    R1F5    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F6   R1F5    R1F6    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F7   R1F6    R1F7    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F8   R1F7    R1F8    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F9   R1F8    R1F9    VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F10  R1F9    R1F10   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F11  R1F10   R1F11   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F12  R1F11   R1F12   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F13  R1F12   R1F13   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F14  R1F13   R1F14   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F15  R1F14   R1F15   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F16  R1F15   R1F16   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F17  R1F16   R1F17   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F18  R1F17   R1F18   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F19  R1F18   R1F19   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F20  R1F19   R1F20   VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1F21  R1F20   P3      VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
* R1 bit 3, 8 units
XR1B3a  P3      R1B3N1  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3b  R1B3N1  R1B3N2  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3c  R1B3N2  R1B3N3  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3d  R1B3N3  R1B3N4  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3e  R1B3N4  R1B3N5  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3f  R1B3N5  R1B3N6  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3g  R1B3N6  R1B3N7  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B3h  R1B3N7  P2      VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
* R1 bit 2, 4 units
XR1B2a  P2      R1B2N1  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B2b  R1B2N1  R1B2N2  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B2c  R1B2N2  R1B2N3  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B2d  R1B2N3  P1      VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
* R1 bit 1, 2 units
XR1B1a  P1      R1B1N1  VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
XR1B1b  R1B1N1  P0      VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1
* R1 bit 0, 1 unit
XR1B0a  P0      SUM     VSS  sky130_fd_pr__res_high_po w=0.35 l=16.77  m=1


* integrator feedback
XCf     SUM     SHFB         sky130_fd_pr__cap_mim_m3_1 w=7.89 l=7.89 m=1
*                            129 fF: 475 ns with Rf at the reset code

* Rf string, 175.8 kohm units: 15 fixed + 6 at the reset code = 3.69 Mohm
* Rf bit 0, 1 unit
XRFB0a  SUM     Q0      VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
* Rf bit 1, 2 units
XRFB1a  Q0      RFB1N1  VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFB1b  RFB1N1  Q1      VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
* Rf bit 2, 4 units
XRFB2a  Q1      RFB2N1  VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFB2b  RFB2N1  RFB2N2  VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFB2c  RFB2N2  RFB2N3  VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFB2d  RFB2N3  Q2      VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
* Rf bit 3, 8 units
XRFB3a  Q2      RFB3N1  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3b  RFB3N1  RFB3N2  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3c  RFB3N2  RFB3N3  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3d  RFB3N3  RFB3N4  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3e  RFB3N4  RFB3N5  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3f  RFB3N5  RFB3N6  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3g  RFB3N6  RFB3N7  VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
XRFB3h  RFB3N7  Q3      VSS  sky130_fd_pr__res_high_po w=0.35 l=192    m=1
* Rf fixed, 15 units
XRFF1   Q3      RFF1    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF2   RFF1    RFF2    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF3   RFF2    RFF3    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF4   RFF3    RFF4    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF5   RFF4    RFF5    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF6   RFF5    RFF6    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF7   RFF6    RFF7    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF8   RFF7    RFF8    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF9   RFF8    RFF9    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF10  RFF9    RFF10   VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF11  RFF10   RFF11   VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF12  RFF11   RFF12   VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF13  RFF12   RFF13   VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF14  RFF13   RFF14   VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1
XRFF15  RFF14   SHFB    VSS  sky130_fd_pr__res_high_po w=0.35 l=175.5  m=1

* R1 switches
* The four in series stay under 0.2% of the string at ss_hot (268 ohm each
* at 0.7 V, 157 ohm at tt). SUM sits near VREF, low enough for an NMOS.
XS13    P3      PKB3    P2      VSS  sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nrd=0.0276 nrs=0.0276 m=1
XS12    P2      PKB2    P1      VSS  sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nrd=0.0276 nrs=0.0276 m=1
XS11    P1      PKB1    P0      VSS  sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nrd=0.0276 nrs=0.0276 m=1
XS10    P0      PKB0    SUM     VSS  sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 nrd=0.0276 nrs=0.0276 m=1

* Rf switches
* Q0 to Q3 rise toward 1.05 V when the shaper saturates, where the NMOS
* alone fades: transmission gates, 1.6 kohm each at 0.7 V and 3.5 kohm at
* 1.05 V (ss_hot), so the four stay under 0.2% of Rf. The PMOS wells sit on
* the filtered level, so VDD ripple does not reach Rf through their junctions.
XSN3    Q2      PKB3    Q3      VSS  sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08  ps=4.08  nrd=0.166  nrs=0.166  m=1
XSP3    Q2      PKD3    Q3      VDDF sky130_fd_pr__pfet_01v8_lvt w=3.5  l=0.35 ad=1.015 as=1.015 pd=7.58  ps=7.58  nrd=0.0829 nrs=0.0829 m=1
XSN2    Q1      PKB2    Q2      VSS  sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08  ps=4.08  nrd=0.166  nrs=0.166  m=1
XSP2    Q1      PKD2    Q2      VDDF sky130_fd_pr__pfet_01v8_lvt w=3.5  l=0.35 ad=1.015 as=1.015 pd=7.58  ps=7.58  nrd=0.0829 nrs=0.0829 m=1
XSN1    Q0      PKB1    Q1      VSS  sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08  ps=4.08  nrd=0.166  nrs=0.166  m=1
XSP1    Q0      PKD1    Q1      VDDF sky130_fd_pr__pfet_01v8_lvt w=3.5  l=0.35 ad=1.015 as=1.015 pd=7.58  ps=7.58  nrd=0.0829 nrs=0.0829 m=1
XSN0    SUM     PKB0    Q0      VSS  sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08  ps=4.08  nrd=0.166  nrs=0.166  m=1
XSP0    SUM     PKD0    Q0      VDDF sky130_fd_pr__pfet_01v8_lvt w=3.5  l=0.35 ad=1.015 as=1.015 pd=7.58  ps=7.58  nrd=0.0829 nrs=0.0829 m=1

* filtered level for the switch gates
* A closed switch's channel couples its gate into SUM, where ripple reaches
* SHOUT as Cg/Cf above a few hundred kHz. The drivers draw only leakage, so
* 1 Mohm and 6.8 pF of gate area put the corner near 23 kHz.
XFR1    VDD     FL1     VSS  sky130_fd_pr__res_high_po w=0.35 l=250 m=1
XFR2    FL1     FL2     VSS  sky130_fd_pr__res_high_po w=0.35 l=250 m=1
XFR3    FL2     FL3     VSS  sky130_fd_pr__res_high_po w=0.35 l=250 m=1
XFR4    FL3     VDDF    VSS  sky130_fd_pr__res_high_po w=0.35 l=250 m=1
XFC     VSS     VDDF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 m=8

* switch drivers
* PKB closes the NMOS while PK is low, PKD the PMOS; long and narrow, as
* they are static
XDN3    PKB3    PK3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XDP3    PKB3    PK3     VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XEN3    PKD3    PKB3    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XEP3    PKD3    PKB3    VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XDN2    PKB2    PK2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XDP2    PKB2    PK2     VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XEN2    PKD2    PKB2    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XEP2    PKD2    PKB2    VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XDN1    PKB1    PK1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XDP1    PKB1    PK1     VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XEN1    PKD1    PKB1    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XEP1    PKD1    PKB1    VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XDN0    PKB0    PK0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XDP0    PKB0    PK0     VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1
XEN0    PKD0    PKB0    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69  m=1
XEP0    PKD0    PKB0    VDDF    VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 m=1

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
