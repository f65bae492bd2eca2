*-------------------------------------------------------------------------------
* sensor.spice  Strip sensor model for the benches
*-------------------------------------------------------------------------------

* strip: capacitance and leakage
* The leakage is the reverse current of a diode whose saturation current is
* il, copied into IN by a unity current-controlled source. Independent sources
* are silent in .noise; the diode carries 2q*il there at any temperature
* (xti = 0 and a negligible eg hold its current fixed), and plain DC in a
* transient.
.subckt sensor IN VSS il=20n cdet=5p
Cdet     IN     VSS    {cdet}
Vbias    lkc    VSS    1
Dleak    lka    lkc    dleak
Vsense   lka    VSS    0
Fcopy    VSS    IN     Vsense  1
.model dleak d(is={max(il, 1e-18)} n=1 xti=0 eg=1e-6 cjo=0 rs=0 bv=100)
.ends sensor

* hit: charge q in a 10 ns current pulse starting at t0
.subckt hit IN VSS q=1f t0=1u
Ipulse   VSS    IN     pulse(0 {q/10n} {t0} 1n 1n 9n 1)
.ends hit
