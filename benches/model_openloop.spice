* Brisk-Strip model bench: open-loop gain of the charge amplifier
*-------------------------------------------------------------------------------
* model_openloop.spice  A0 and GBW of the charge amplifier
*-------------------------------------------------------------------------------
* Run by brisk.model_bench after the block responses: a 1 GH choke closes the
* loop for DC only, and csaoffset, the core's CSAOUT minus IN at rest from
* that run, puts the output where the core's rests. The AC drive comes
* through 1 F. The load is Cf, the shaper's 1 pF and wires.

.param csaoffset = 0.5

Vsupply  VDD    0      {vdd}
Iibias   VDD    IBIAS  5u

Xbias    IBIAS  VREFK  IBCSA  IBSH   IBCMP  IBDAC  VDD    0      bias
Rsh      IBSH   0      100k
Rcmp     IBCMP  0      100k
Rdac     IBDAC  0      500k
Xcsa     IN     CSAOUT IBCSA  VDD    0      csa
Camp     CSAOUT 0      1.2p
Voffset  CSAOUT DC     {csaoffset}
Lchoke   DC     IN     1g
Cac      ACIN   IN     1
Vac      ACIN   0      dc 0 ac 1

.control
set noaskquit
set num_threads=1
save v(in) v(csaout)
op
print v(in) v(csaout)
ac dec 20 10 1g
wrdata model_openloop.txt vm(csaout)
.endc
.end
