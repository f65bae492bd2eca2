* Brisk-Strip noisy trim: the logic's search with a seeded noise current
*-------------------------------------------------------------------------------
* noisy_trim.spice  One search at n_inj with noise at IN
*-------------------------------------------------------------------------------
* Run by brisk.noisy_trim, which puts the corner's models and the cells in
* front and the seeded noise source (Inoise, a PWL) before .control. The
* source's density is sized so that its ENC through an ideal CR-RC of the
* channel's peaking time equals the noise bench's ENC: devices are silent in
* a transient, so this stands in for their noise.

.include ../cells/channel.spice
.include ../benches/sensor.spice
.include ../benches/supply.spice
.include ../benches/logic.spice

.csparam vdd_val = {vdd}

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
{noise}

.control
set noaskquit
save v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
alterparam ninj = {ninj}
reset
tran 10n {stop} 0 20n
let half = const.vdd_val / 2
meas tran done_level find v(done) at={read}
meas tran bit4 find v(trim4) at={read}
meas tran bit3 find v(trim3) at={read}
meas tran bit2 find v(trim2) at={read}
meas tran bit1 find v(trim1) at={read}
meas tran bit0 find v(trim0) at={read}
if done_level lt half
  echo "Error: the search did not finish"
end
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print code
.endc
.end
