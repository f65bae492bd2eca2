* Trim logic through d_cosim alone: the code after reset, and a search, in two runs
*-------------------------------------------------------------------------------
* cosim_reset.spice  Test input of tests/test_cosim.py
*-------------------------------------------------------------------------------
* The library's path comes in as COSIM_LIBRARY. The comparator input is held
* at comp_level for the whole run, so the search keeps every bit (level 1.8,
* code 31) or none (level 0, code 0). The first run holds it high, the
* second, after a reset, low: the second run's code 16 then needs trim4
* sent again although the first run ended with it high. Each run prints the
* code 1 us after reset is released (16, the middle), and the code and done
* at the end.

.param comp_level = 1.8

Vclkctl  clk_ctl  0        0.5
Aclk     clk_ctl  clk_d    clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
Vrst     rstn_a   0        pwl(0 0 500n 0 502n 1.8)
Vstart   start_a  0        pwl(0 0 2u 0 2.002u 1.8 2.3u 1.8 2.302u 0)
Vninj    ninj_a   0        1.8
Vlow     low_a    0        0
Vcomp    comp_a   0        {comp_level}
Ain      [comp_a low_a low_a ninj_a start_a rstn_a]
+        [comp_d ninj2_d ninj1_d ninj0_d start_d rstn_d]  to_digital
.model to_digital adc_bridge(in_low=0.7 in_high=1.1 rise_delay=100p fall_delay=100p)

Afsm     [comp_d ninj2_d ninj1_d ninj0_d start_d rstn_d clk_d]
+        [done_d busy_d trim4_d trim3_d trim2_d trim1_d trim0_d tp_d] trim_logic
.model trim_logic d_cosim(simulation="COSIM_LIBRARY" delay=300p)

Aout     [done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+        [done t4 t3 t2 t1 t0]                             to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=200p)
Rdone    done     0        10k
R4       t4       0        10k
R3       t3       0        10k
R2       t2       0        10k
R1       t1       0        10k
R0       t0       0        10k

.control
set noaskquit
let half = 0.9
* run 1: comparator high
tran 10n 140u
meas tran m4 find v(t4) at=1.5u
meas tran m3 find v(t3) at=1.5u
meas tran m2 find v(t2) at=1.5u
meas tran m1 find v(t1) at=1.5u
meas tran m0 find v(t0) at=1.5u
meas tran e4 find v(t4) at=139u
meas tran e3 find v(t3) at=139u
meas tran e2 find v(t2) at=139u
meas tran e1 find v(t1) at=139u
meas tran e0 find v(t0) at=139u
meas tran d_end find v(done) at=139u
let start_code_1 = 16*(m4 gt half) + 8*(m3 gt half) + 4*(m2 gt half) + 2*(m1 gt half) + (m0 gt half)
let end_code_1 = 16*(e4 gt half) + 8*(e3 gt half) + 4*(e2 gt half) + 2*(e1 gt half) + (e0 gt half)
let done_1 = d_end gt half
print start_code_1 end_code_1 done_1
* run 2: comparator low, after a reset
alterparam comp_level = 0
reset
tran 10n 140u
meas tran m4 find v(t4) at=1.5u
meas tran m3 find v(t3) at=1.5u
meas tran m2 find v(t2) at=1.5u
meas tran m1 find v(t1) at=1.5u
meas tran m0 find v(t0) at=1.5u
meas tran e4 find v(t4) at=139u
meas tran e3 find v(t3) at=139u
meas tran e2 find v(t2) at=139u
meas tran e1 find v(t1) at=139u
meas tran e0 find v(t0) at=139u
meas tran d_end find v(done) at=139u
let start_code_2 = 16*(m4 gt half) + 8*(m3 gt half) + 4*(m2 gt half) + 2*(m1 gt half) + (m0 gt half)
let end_code_2 = 16*(e4 gt half) + 8*(e3 gt half) + 4*(e2 gt half) + 2*(e1 gt half) + (e0 gt half)
let done_2 = d_end gt half
print start_code_2 end_code_2 done_2
.endc
.end
