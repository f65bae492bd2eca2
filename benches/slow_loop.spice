* Brisk-Strip slow loop bench: loop gain of the Krummenacher low-pass
*-------------------------------------------------------------------------------
* slow_loop.spice  Double injection at M4's gate, fast loop closed
*-------------------------------------------------------------------------------
* Run by brisk.slow_loop_bench, which moves the gates of M4's six devices off
* INTEG onto their own net, places the probe (Vslow_loop from INTEG to that
* net, Islow_loop into it) in the cell that holds them, and fills in the
* probe's vector names. The channel is otherwise whole: CSAOUT stays on FB.
* Each leakage takes a voltage and a current run.

.include ../cells/channel.spice
.include sensor.spice
.include supply.spice
.include static_pins.spice

.param leak   = 20n
.param slow_v = 0
.param slow_i = 0

Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il={leak}

.control
set noaskquit
set num_threads=1
set wr_singlescale

* 20 nA
alterparam slow_v = 1
reset
ac dec 40 0.1 100meg
wrdata slow20_voltage.txt v({gate_node}) v({integ_node})

alterparam slow_v = 0
alterparam slow_i = 1
reset
ac dec 40 0.1 100meg
wrdata slow20_current.txt i({probe})

* no leakage
alterparam leak = 0
alterparam slow_i = 0
alterparam slow_v = 1
reset
ac dec 40 0.1 100meg
wrdata slow0_voltage.txt v({gate_node}) v({integ_node})

alterparam slow_v = 0
alterparam slow_i = 1
reset
ac dec 40 0.1 100meg
wrdata slow0_current.txt i({probe})
.endc
.end
