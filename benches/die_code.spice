*-------------------------------------------------------------------------------
* die_code.spice  Peaking code of the die from its passives
*-------------------------------------------------------------------------------
* The datasheet's code table as an expression of the kit's corner values for
* res_high_po's sheet resistance and the MIM's capacitance per area and edge
* bias, the quantities a wafer's process-control structures measure. The
* shaper's time constants scale with rc_die; the code that brings the
* peaking time back to the reset code's is the reset code plus
* (rc_die^-pk_slope - 1) in steps of pk_step, rounded. The MIM factor is the
* geometric mean over C1 (22.2 um) and Cf (7.89 um), because the edge bias
* moves the small plate more. Chosen for 27 C.
* The peaking time moves only as rc_die^0.79, because the charge amplifier's
* decay and Rf's substrate capacitance do not scale with the shaper's time
* constants; with the slope at 1 the table gave ff_cold code 15 where the
* code nearest 500 ns is 13 (peaking_code bench).
* rc_drawn is the drawn shaper's own lengthening of its time constants,
* fitted on the extracted core and shaper (code 6 peaks at 542 ns at tt,
* 508 ns with the shaper's schematic). About half of it is the extraction's
* MIM over-count across C1 and Cf; the rest is the strings' wiring.

.param pk_reset = 6
.param pk_step  = {1/27}
.param pk_slope = 0.79
.param rc_drawn = 1.09
.param rc_res   = {sw_sky130_fd_pr__res_high_po_rs / 325}
.param rc_cap   = {sw_cap_mim_ca / 2e-15 * (22.2 + sw_cap_mim_dw*1e6) * (7.89 + sw_cap_mim_dw*1e6) / (22.35 * 8.04)}
.param rc_die   = {rc_res * rc_cap}
.param pk_die   = {max(0, min(15, floor(pk_reset + (pow(rc_die * rc_drawn, -pk_slope) - 1)/pk_step + 0.5)))}

* code on the pins: the die's unless a bench sets pk
.param pk  = {pk_die}
.param pk3 = {floor(pk/8)}
.param pk2 = {floor(pk/4) - 2*floor(pk/8)}
.param pk1 = {floor(pk/2) - 2*floor(pk/4)}
.param pk0 = {pk - 2*floor(pk/2)}
