v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
T {ROMSI analog macro, placement check} -160 -420 0 0 0.5 0.5 {}
T {The macro's mode pin is driven only from the sequencer's mode_held output and never
straight from a register. A mode change inside a conversion spoils samples that valid
still flags.} -160 380 0 0 0.3 0.3 {}
E {}
C {romsi_analog.sym} 0 0 0 0 {name=Xmacro}
C {lab_pin.sym} -160 -260 0 0 {name=p1 lab=avdd}
C {lab_pin.sym} -160 -240 0 0 {name=p2 lab=avss}
C {lab_pin.sym} -160 -220 0 0 {name=p3 lab=dvdd}
C {lab_pin.sym} -160 -200 0 0 {name=p4 lab=dvss}
C {lab_pin.sym} -160 -160 0 0 {name=p5 lab=vref}
C {lab_pin.sym} -160 -140 0 0 {name=p6 lab=vexc}
C {lab_pin.sym} -160 -100 0 0 {name=p7 lab=clk}
C {lab_pin.sym} -160 -80 0 0 {name=p8 lab=bias_en}
C {lab_pin.sym} -160 -60 0 0 {name=p9 lab=run}
C {lab_pin.sym} -160 -40 0 0 {name=p10 lab=mode_held}
C {lab_pin.sym} -160 0 0 0 {name=p11 lab=cref7}
C {lab_pin.sym} -160 20 0 0 {name=p12 lab=cref6}
C {lab_pin.sym} -160 40 0 0 {name=p13 lab=cref5}
C {lab_pin.sym} -160 60 0 0 {name=p14 lab=cref4}
C {lab_pin.sym} -160 80 0 0 {name=p15 lab=cref3}
C {lab_pin.sym} -160 100 0 0 {name=p16 lab=cref2}
C {lab_pin.sym} -160 120 0 0 {name=p17 lab=cref1}
C {lab_pin.sym} -160 140 0 0 {name=p18 lab=cref0}
C {lab_pin.sym} -160 180 0 0 {name=p19 lab=cf4}
C {lab_pin.sym} -160 200 0 0 {name=p20 lab=cf3}
C {lab_pin.sym} -160 220 0 0 {name=p21 lab=cf2}
C {lab_pin.sym} -160 240 0 0 {name=p22 lab=cf1}
C {lab_pin.sym} -160 260 0 0 {name=p23 lab=cf0}
C {lab_pin.sym} 160 -260 0 1 {name=p24 lab=padtop}
C {lab_pin.sym} 160 -240 0 1 {name=p25 lab=padbot}
C {lab_pin.sym} 160 -200 0 1 {name=p26 lab=vres}
C {lab_pin.sym} 160 0 0 1 {name=p27 lab=vout}
