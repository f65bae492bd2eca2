*-------------------------------------------------------------------------------
* supply.spice  Supply, bias pins and output load of the channel
*-------------------------------------------------------------------------------
* The bias currents are drawn from VDD, so the supply current includes them.
* With flat = 0 every source ramps up from zero in ramp (start-up bench, run
* with uic); vdd_ac puts an AC ripple on the supply (supply rejection bench).

.param vthoff = 28m
.param flat   = 1
.param ramp   = 10u
.param vdd_ac = 0

* supply, 0.5 ohm of wiring
Vsupply  vdd_src  0        dc {vdd} ac {vdd_ac} pwl(0 {vdd*flat} {ramp} {vdd})
Rsupply  vdd_src  VDD      0.5

* bias pins
Iibias   VDD      IBIAS    dc 5u pwl(0 {5u*flat} {ramp} 5u)
Iikrum   VDD      IKRUM    dc 30n pwl(0 {30n*flat} {ramp} 30n)

* reference pins through 1 kohm
Vvref    vref_src 0        dc 0.7 pwl(0 {0.7*flat} {ramp} 0.7)
Rvref    vref_src VREF     1k
Vvth     vth_src  0        dc {0.7 + vthoff} pwl(0 {(0.7 + vthoff)*flat} {ramp} {0.7 + vthoff})
Rvth     vth_src  VTH      100
Vvtp     vtp_src  0        dc 0.2 pwl(0 {0.2*flat} {ramp} 0.2)
Rvtp     vtp_src  VTP      1k

* counter input: 20 fF and a kit inverter
Cload    OUT      0        20f
Xcount   OUT      0        0        VDD      VDD      count    sky130_fd_sc_hd__inv_1
