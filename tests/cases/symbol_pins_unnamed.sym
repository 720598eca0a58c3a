v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -40 -30 40 30 {fill=false}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vref dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=vout
dir=out}
