v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* romsi_analog comes from the macro's SPICE netlist, which the deck includes"
}
V {}
S {}
E {}
P 4 5 -140 -290 140 -290 140 290 -140 290 -140 -290 {}
L 4 -160 -260 -140 -260 {}
L 4 -160 -240 -140 -240 {}
L 4 -160 -220 -140 -220 {}
L 4 -160 -200 -140 -200 {}
L 4 -160 -160 -140 -160 {}
L 4 -160 -140 -140 -140 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 0 -140 0 {}
L 4 -160 20 -140 20 {}
L 4 -160 40 -140 40 {}
L 4 -160 60 -140 60 {}
L 4 -160 80 -140 80 {}
L 4 -160 100 -140 100 {}
L 4 -160 120 -140 120 {}
L 4 -160 140 -140 140 {}
L 4 -160 180 -140 180 {}
L 4 -160 200 -140 200 {}
L 4 -160 220 -140 220 {}
L 4 -160 240 -140 240 {}
L 4 -160 260 -140 260 {}
L 4 140 -260 160 -260 {}
L 4 140 -240 160 -240 {}
L 4 140 -200 160 -200 {}
L 4 140 0 160 0 {}
B 5 -162.5 -262.5 -157.5 -257.5 {name=avdd dir=inout}
B 5 -162.5 -242.5 -157.5 -237.5 {name=avss dir=inout}
B 5 -162.5 -222.5 -157.5 -217.5 {name=dvdd dir=inout}
B 5 -162.5 -202.5 -157.5 -197.5 {name=dvss dir=inout}
B 5 -162.5 -162.5 -157.5 -157.5 {name=vref dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=vexc dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=clk dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=bias_en dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=run dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=mode dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=cref7 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=cref6 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=cref5 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=cref4 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=cref3 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=cref2 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=cref1 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=cref0 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=cf4 dir=in}
B 5 -162.5 197.5 -157.5 202.5 {name=cf3 dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=cf2 dir=in}
B 5 -162.5 237.5 -157.5 242.5 {name=cf1 dir=in}
B 5 -162.5 257.5 -157.5 262.5 {name=cf0 dir=in}
B 5 157.5 -262.5 162.5 -257.5 {name=padtop dir=inout}
B 5 157.5 -242.5 162.5 -237.5 {name=padbot dir=inout}
B 5 157.5 -202.5 162.5 -197.5 {name=vres dir=inout}
B 5 157.5 -2.5 162.5 2.5 {name=vout dir=out}
T {avdd} -135 -265 0 0 0.2 0.2 {}
T {avss} -135 -245 0 0 0.2 0.2 {}
T {dvdd} -135 -225 0 0 0.2 0.2 {}
T {dvss} -135 -205 0 0 0.2 0.2 {}
T {vref} -135 -165 0 0 0.2 0.2 {}
T {vexc} -135 -145 0 0 0.2 0.2 {}
T {clk} -135 -105 0 0 0.2 0.2 {}
T {bias_en} -135 -85 0 0 0.2 0.2 {}
T {run} -135 -65 0 0 0.2 0.2 {}
T {mode} -135 -45 0 0 0.2 0.2 {}
T {cref7} -135 -5 0 0 0.2 0.2 {}
T {cref6} -135 15 0 0 0.2 0.2 {}
T {cref5} -135 35 0 0 0.2 0.2 {}
T {cref4} -135 55 0 0 0.2 0.2 {}
T {cref3} -135 75 0 0 0.2 0.2 {}
T {cref2} -135 95 0 0 0.2 0.2 {}
T {cref1} -135 115 0 0 0.2 0.2 {}
T {cref0} -135 135 0 0 0.2 0.2 {}
T {cf4} -135 175 0 0 0.2 0.2 {}
T {cf3} -135 195 0 0 0.2 0.2 {}
T {cf2} -135 215 0 0 0.2 0.2 {}
T {cf1} -135 235 0 0 0.2 0.2 {}
T {cf0} -135 255 0 0 0.2 0.2 {}
T {padtop} 135 -265 0 1 0.2 0.2 {}
T {padbot} 135 -245 0 1 0.2 0.2 {}
T {vres} 135 -205 0 1 0.2 0.2 {}
T {vout} 135 -5 0 1 0.2 0.2 {}
T {@symname} 0 -320 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 300 0 0 0.2 0.2 {hcenter=true}
