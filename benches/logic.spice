*-------------------------------------------------------------------------------
* logic.spice  Trim logic through d_cosim, driving TRIM and TP
*-------------------------------------------------------------------------------
* The Verilator model of trim_fsm runs in d_cosim; bridges with real edges
* feed kit buffers, which drive the channel's TRIM and TP pins. The
* comparator's OUT is read back through an input bridge. Stimuli enter
* through 100 ohm with 2 ns edges. The start pulse comes at tstart. With
* hold set, TRIM carries the preset code instead of the logic's, through the
* same bridges and buffers, so a bench can measure at a code the logic found
* without running the search again.
* The 10 MHz clock reaches only the logic model, so it is made in the
* digital domain: an analog clock would put four breakpoints in every period
* and slow the whole channel's transient about fourfold.

.param ninj   = 1
.param tstart = 2u
.param ninj2  = {floor(ninj/4)}
.param ninj1  = {floor(ninj/2) - 2*floor(ninj/4)}
.param ninj0  = {ninj - 2*floor(ninj/2)}
.param hold   = 0
.param preset = 16
.param pre4   = {floor(preset/16)}
.param pre3   = {floor(preset/8) - 2*floor(preset/16)}
.param pre2   = {floor(preset/4) - 2*floor(preset/8)}
.param pre1   = {floor(preset/2) - 2*floor(preset/4)}
.param pre0   = {preset - 2*floor(preset/2)}

* clock 10 MHz, reset, start, injections per step
Vclkctl  clk_ctl  0        0.5
Aclk     clk_ctl  clk_d    clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
Vrst     rstn_s   0        pwl(0 0 500n 0 502n {vdd})
Vstart   start_s  0        pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+300n} {vdd} {tstart+302n} 0)
Vninj2   ninj2_s  0        {ninj2*vdd}
Vninj1   ninj1_s  0        {ninj1*vdd}
Vninj0   ninj0_s  0        {ninj0*vdd}
Rrst     rstn_s   rstn_a   100
Rstart   start_s  start_a  100
Rninj2   ninj2_s  ninj2_a  100
Rninj1   ninj1_s  ninj1_a  100
Rninj0   ninj0_s  ninj0_a  100

* held code
Vhold    hold_s   0        {hold*vdd}
Vpre4    pre4_s   0        {pre4*vdd}
Vpre3    pre3_s   0        {pre3*vdd}
Vpre2    pre2_s   0        {pre2*vdd}
Vpre1    pre1_s   0        {pre1*vdd}
Vpre0    pre0_s   0        {pre0*vdd}
Rhold    hold_s   hold_a   100
Rpre4    pre4_s   pre4_a   100
Rpre3    pre3_s   pre3_a   100
Rpre2    pre2_s   pre2_a   100
Rpre1    pre1_s   pre1_a   100
Rpre0    pre0_s   pre0_a   100

* into the digital domain
Actl     [rstn_a start_a]          [rstn_d start_d]           to_digital
Aninj    [ninj2_a ninj1_a ninj0_a] [ninj2_d ninj1_d ninj0_d]  to_digital
Acomp    [OUT]                     [comp_d]                   to_digital
Apre     [hold_a pre4_a pre3_a pre2_a pre1_a pre0_a]
+        [hold_d pre4_d pre3_d pre2_d pre1_d pre0_d]          to_digital
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)

* trim logic: din = {comp, n_inj[2:0], start, rst_n, clk}, dout = {done, busy, trim[4:0], tp}
* The library is the Verilated logic with the project's shim (cosim/), which
* starts every instance afresh, so a bench may reset and run again.
Afsm     [comp_d ninj2_d ninj1_d ninj0_d start_d rstn_d clk_d]
+        [done_d busy_d trim4_d trim3_d trim2_d trim1_d trim0_d tp_d] trim_logic
.model trim_logic d_cosim(simulation="$ROOT/build/cosim/trim_fsm_cosim.so" delay=300p)

* the logic's code, or the preset one while held
Anhold   hold_d   free_d   gate_not
Alog4    [trim4_d free_d] log4_d  gate_and
Alog3    [trim3_d free_d] log3_d  gate_and
Alog2    [trim2_d free_d] log2_d  gate_and
Alog1    [trim1_d free_d] log1_d  gate_and
Alog0    [trim0_d free_d] log0_d  gate_and
Aset4    [pre4_d hold_d]  set4_d  gate_and
Aset3    [pre3_d hold_d]  set3_d  gate_and
Aset2    [pre2_d hold_d]  set2_d  gate_and
Aset1    [pre1_d hold_d]  set1_d  gate_and
Aset0    [pre0_d hold_d]  set0_d  gate_and
Asel4    [log4_d set4_d]  code4_d gate_or
Asel3    [log3_d set3_d]  code3_d gate_or
Asel2    [log2_d set2_d]  code2_d gate_or
Asel1    [log1_d set1_d]  code1_d gate_or
Asel0    [log0_d set0_d]  code0_d gate_or
.model gate_not d_inverter(rise_delay=50p fall_delay=50p)
.model gate_and d_and(rise_delay=50p fall_delay=50p)
.model gate_or  d_or(rise_delay=50p fall_delay=50p)

* back to analog levels
Aout     [code4_d code3_d code2_d code1_d code0_d tp_d]
+        [trim4_b trim3_b trim2_b trim1_b trim0_b tp_b]       to_analog
Aflag    [busy_d done_d]           [busy done]                to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* kit buffers drive TRIM and TP
Xbuf4    trim4_b  0 0 VDD VDD  TRIM4  sky130_fd_sc_hd__buf_2
Xbuf3    trim3_b  0 0 VDD VDD  TRIM3  sky130_fd_sc_hd__buf_2
Xbuf2    trim2_b  0 0 VDD VDD  TRIM2  sky130_fd_sc_hd__buf_2
Xbuf1    trim1_b  0 0 VDD VDD  TRIM1  sky130_fd_sc_hd__buf_2
Xbuf0    trim0_b  0 0 VDD VDD  TRIM0  sky130_fd_sc_hd__buf_2
Xbuftp   tp_b     0 0 VDD VDD  TP     sky130_fd_sc_hd__buf_2
