*-------------------------------------------------------------------------------
* device_noise.spice  One-device noise factors at planned bias
*-------------------------------------------------------------------------------
* Run as: cd runs && ngspice -b device_noise.spice  (reads PDK_ROOT and PDK)
* Each device carries its planned current from an ideal source; its gate
* follows its drain through a large inductor and a level shift, so the drain
* sits near its planned voltage, and a large capacitor shorts the drain to
* an ammeter at signal frequencies. The shot-equivalent factor is the mean
* drain current noise over 100 kHz to 1 MHz divided by 2 q I.
.control
setcs libfile = "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice"
set temps = ( 27 70 )
set index = 1
foreach corner tt ss
  set celsius = $temps[$index]
  let index = $index + 1
  set index = "$&index"
  circbyline * device noise $corner
  circbyline .lib $libfile $corner
  circbyline .temp $celsius
  circbyline * m1  pair device, 15 nA, lvt pfet 0.42/80 stacked
  circbyline Vs1 s1 0 1.15
  circbyline Xm1a s1 g1 m1a s1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm1b m1a g1 m1b s1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm1c m1b g1 m1c s1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm1d m1c g1 d1 s1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline I1 d1 0 15n
  circbyline Vh1 d1 h1 0.25
  circbyline L1 h1 g1 1e9
  circbyline Cg1 g1 0 1
  circbyline Cd1 d1 a1 1
  circbyline Vm1 a1 0 0
  circbyline H1 o1 0 Vm1 1
  circbyline * m4  leakage sink, 35 nA, lvt nfet 0.42/120 stacked
  circbyline I4 0 d4 35n
  circbyline Xm4a d4 g4 m4a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm4b m4a g4 m4b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm4c m4b g4 m4c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm4d m4c g4 m4d 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm4e m4d g4 m4e 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Xm4f m4e g4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
  circbyline Vh4 h4 d4 0.3
  circbyline L4 h4 g4 1e9
  circbyline Cg4 g4 0 1
  circbyline Cd4 d4 a4 1
  circbyline Vm4 a4 0 0
  circbyline H4 o4 0 Vm4 1
  circbyline * tail  30 nA, lvt pfet 1/60 stacked
  circbyline Vst st 0 1.8
  circbyline Xtla st gt tla st sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
  circbyline Xtlb tla gt tlb st sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
  circbyline Xtlc tlb gt dt st sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
  circbyline It dt 0 30n
  circbyline Vht dt ht 0.3
  circbyline Lt ht gt 1e9
  circbyline Cgt gt st 1
  circbyline Cdt dt at 1
  circbyline Vmt at 0 0
  circbyline Ht ot 0 Vmt 1
  circbyline * input  300 uA, nfet 600/0.5 in 30 fingers
  circbyline Ii 0 di 300u
  circbyline Xin di gi 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0145 nrs=0.0145 m=30
  circbyline Vhi di hi 0.5
  circbyline Li hi gi 1e9
  circbyline Cgi gi ac 1
  circbyline Vac ac 0 dc 0 ac 1
  circbyline Cdi di ai 1
  circbyline Vmi ai 0 0
  circbyline Hi oi 0 Vmi 1
  circbyline * input option  300 uA, lvt nfet 600/0.5 in 30 fingers
  circbyline Il 0 dl 300u
  circbyline Xil dl gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0145 nrs=0.0145 m=30
  circbyline Vhl dl hl 0.5
  circbyline Ll hl gl 1e9
  circbyline Cgl gl ac 1
  circbyline Cdl dl al 1
  circbyline Vml al 0 0
  circbyline Hl ol 0 Vml 1
  circbyline .end
  op
  echo "$corner $celsius C: V(d1,s1) = $&v(d1) $&v(s1)  V(g1) = $&v(g1)  V(d4) = $&v(d4)  V(g4) = $&v(g4)  V(gt) = $&v(gt)  V(dt) = $&v(dt)  IN = $&v(gi) $&v(gl)  Vds_in = $&v(di)"
  if $index eq 2
    set tags = ( m1_tt_factor m4_tt_factor tail_tt_factor input_tt input_lvt_tt )
  else
    set tags = ( m1_ss_factor m4_ss_factor tail_ss_factor input_ss input_lvt_ss )
  end
  set currents = ( 15e-9 35e-9 30e-9 )
  set number = 1
  foreach dev 1 4 t
    noise v(o$dev) Vac lin 91 100k 1meg
    let s = onoise_total^2/900e3
    let f = s/(2*1.602e-19*$currents[$number])
    echo $tags[$number] = $&f
    destroy all
    let number = $number + 1
    set number = "$&number"
  end
  set number = 4
  foreach dev i l
    noise v(o$dev) Vac dec 20 1k 100meg
    setplot noise1
    let en = inoise_spectrum
    let en2 = en*en
    let white = en2[length(en2)-1]
    let k = 0
    while en2[k] > 2*white
      let k = k + 1
    end
    let fc = frequency[k]
    let en100k = en[40]*1e9
    let en1m = en[60]*1e9
    let enw = sqrt(white)*1e9
    echo $tags[$number]_en_100k = $&en100k nV/rtHz, en_1M = $&en1m nV/rtHz, white $&enw nV/rtHz, 1/f corner $&fc Hz
    destroy all
    let number = $number + 1
    set number = "$&number"
  end
  remcirc
end
.endc
.end
