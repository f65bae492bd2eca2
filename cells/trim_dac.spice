*-------------------------------------------------------------------------------
* trim_dac.spice  bipolar 5-bit current trim of the comparator threshold
*-------------------------------------------------------------------------------
* LSB 125 nA into 11.2 kohm, 1.4 mV. The binary PMOS sources push into THR,
* a fixed 16-LSB NMOS sink pulls from it, so code 16 adds nothing. An off
* bit is steered to VSS, not stopped: the source keeps its current and the
* switch pair is break-before-make only for the edge of a kit buffer.
* The net current, up to 2 uA either way, returns through the VTH pin.
.subckt trim_dac VTH THR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBDAC VDD VSS

* threshold resistor
XR    THR    VTH   VSS  sky130_fd_pr__res_high_po w=0.35 l=10.3 m=1
*                       11.2 kohm: 1.4 mV per 125 nA

* reference mirror
XMB0  IBDAC  IBDAC VSS VSS  sky130_fd_pr__nfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
*                       diode for 1 uA, long for matching
XMB1  PREF   IBDAC VSS VSS  sky130_fd_pr__nfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
*                       1 uA into the PMOS diode
XMSa  THR    IBDAC VSS VSS  sky130_fd_pr__nfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMSb  THR    IBDAC VSS VSS  sky130_fd_pr__nfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
*                       fixed 16-LSB sink, 2 uA: two copies of the diode

* PMOS diode
XMP0a PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0b PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0c PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0d PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0e PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0f PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0g PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP0h PREF   PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
*                       eight units, 1 uA: a 2/8 unit carries one LSB

* binary sources
XMP1a S0     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP2a S1     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP2b S1     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP3a S2     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP3b S2     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP3c S2     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP3d S2     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4a S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4b S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4c S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4d S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4e S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4f S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4g S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP4h S3     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5a S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5b S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5c S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5d S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5e S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5f S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5g S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5h S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5i S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5j S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5k S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5l S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5m S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5n S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5o S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
XMP5p S4     PREF  VDD VDD  sky130_fd_pr__pfet_01v8 w=2  l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145  nrs=0.145  m=1
*                       1, 2, 4, 8, 16 units: ratios set by count, since the
*                       kit's narrow-width effect made width-scaled bits 60% off

* steering switches
XMN0  THR    TRIM0 S0  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMD0  VSS    TRIM0 S0  VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMN1  THR    TRIM1 S1  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMD1  VSS    TRIM1 S1  VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMN2  THR    TRIM2 S2  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMD2  VSS    TRIM2 S2  VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMN3  THR    TRIM3 S3  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMD3  VSS    TRIM3 S3  VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMN4  THR    TRIM4 S4  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMD4  VSS    TRIM4 S4  VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
*                       NMOS to THR when the bit is high, PMOS to VSS when low: no inverter needed

.ends trim_dac
