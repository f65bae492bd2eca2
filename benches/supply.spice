*-------------------------------------------------------------------------------
* supply.spice  Supply, bias pins and output load of the channel
*-------------------------------------------------------------------------------
* The bias currents are drawn from VDD, so the supply current includes them.
* With flat = 0 every source ramps up from zero in ramp (start-up bench, run
* with uic); vdd_ac puts an AC ripple on the supply (supply rejection bench).
* The peaking code pins carry the die's code from die_code.spice, as the
* chip's configuration register drives them.

.include die_code.spice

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

* peaking code through 1 kohm
Vpk3     pk3_src  0        dc {pk3*vdd} pwl(0 {pk3*vdd*flat} {ramp} {pk3*vdd})
Vpk2     pk2_src  0        dc {pk2*vdd} pwl(0 {pk2*vdd*flat} {ramp} {pk2*vdd})
Vpk1     pk1_src  0        dc {pk1*vdd} pwl(0 {pk1*vdd*flat} {ramp} {pk1*vdd})
Vpk0     pk0_src  0        dc {pk0*vdd} pwl(0 {pk0*vdd*flat} {ramp} {pk0*vdd})
Rpk3     pk3_src  PK3      1k
Rpk2     pk2_src  PK2      1k
Rpk1     pk1_src  PK1      1k
Rpk0     pk0_src  PK0      1k

* counter input: 20 fF and a kit inverter
Cload    OUT      0        20f
Xcount   OUT      0        0        VDD      VDD      count    sky130_fd_sc_hd__inv_1
