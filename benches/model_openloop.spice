* Brisk-Strip model bench: open-loop gain and upper limit of the charge amplifier
*-------------------------------------------------------------------------------
* model_openloop.spice  A0, GBW and CSAOUT's upper limit
*-------------------------------------------------------------------------------
* Run by brisk.model_bench after the block responses. The core, the shaper
* and the comparator are the simulated netlist's, loaded as in
* model_blocks.spice, so CSAOUT carries Cf, the extracted parasitics, the
* wire estimates and the shaper's real input. Above a few hundred kHz that
* input is not C1's 1 pF but C1 in series with the R1 string, which leaves
* mostly the string's substrate capacitance on CSAOUT.
*
* FB is tied to CSAOUT as in the channel. A 1 GH choke closes the loop for
* DC only, and csaoffset, the core's CSAOUT minus IN at rest, puts the
* output where the core's rests. The drive reaches IN through 1 F and
* 50 ohm, and the gain is taken against IN itself. The Krummenacher current
* into IN flows into the drive and does not reach CSAOUT.
*
* After the AC run the drive pulls IN 0.2 V and then 0.3 V below its rest,
* and brisk.model_bench takes CSAOUT's upper limit where both plateaus
* agree. At 0.05 V and 0.1 V below rest the output was still 65 mV and
* 19 mV short of the limit (tt, extracted core).

.include supply.spice

.param csaoffset = 0.5

* core in place, loaded as in the channel
Xbias    IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Xcore    IN     CSAOUT CSAOUT VREFK  IKRUM  IBCSA  VDD    0      core
Xshaper  CSAOUT SHOUT  SHOUT  VREF   IBSH   PK3    PK2    PK1    PK0    VDD    0      shaper
Xcmpload SHOUT  VTH    OUT    IBCMP  VDD    0      comparator
Rdac     IBDAC  0      500k
Cwin     IN     0      60f
Cwsh     SHOUT  0      20f
Cwvrefk  VREFK  0      10f

* DC loop and drive
Voffset  CSAOUT DC     {csaoffset}
Lchoke   DC     IN     1g
Vdrive   DRIVE  0      dc 0 ac 1 pwl(0 0 2u 0 2.02u -0.2 8u -0.2 8.02u -0.3 14u -0.3)
Cdrive   DRIVE  DRIVEC 1
Rdrive   DRIVEC IN     50

.control
set noaskquit
set num_threads=1
save v(in) v(csaout)
op
print v(in) v(csaout)
ac dec 20 10 1g
let gain = mag(v(csaout)) / mag(v(in))
wrdata model_openloop.txt gain
* 1 H for the transient: with 1 GH the first steps stalled below 1 fs at
* ss_hot (extracted core and shaper); over 14 us the choke then carries
* under 3 uA, 0.14 mV across the 50 ohm drive
alter lchoke = 1
tran 10n 14u
wrdata model_rail.txt v(in) v(csaout)
.endc
.end
