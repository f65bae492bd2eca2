* Brisk-Strip peaking modes: every code's peaking, gain and supply rejection
*-------------------------------------------------------------------------------
* modes.spice  Whole channel at each peaking code, 0 to 15
*-------------------------------------------------------------------------------
* Run by `make modes` through runs/records.toml. For each code one transient
* holds a 1 fC hit at 2 us and a 4 fC hit at 10 us, and an AC run puts 1 mV
* of ripple on VDD, as the supply rejection bench does. brisk.post_modes
* reads SHOUT from the files written here.

.include ../cells/channel.spice
.include ../benches/sensor.spice
.include ../benches/supply.spice
.include ../benches/static_pins.spice

* ripple for the AC runs; a transient ignores it
.param vdd_ac = 1m

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xone     IN 0 hit q=1f t0=2u
Xfour    IN 0 hit q=4f t0=10u

.control
set noaskquit
set num_threads=1
set wr_singlescale
set numdgt=15
save v(shout)

set code = 0
repeat 16
  alterparam pk = $code
  reset
  tran 2n 14u 0 2n
  wrdata modes_tran_{$code}.txt v(shout)
  ac dec 20 1k 100meg
  wrdata modes_ac_{$code}.txt vm(shout)
  echo "mode $code written"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
