# ROMSI analog macro LEF

gds read build/layout/romsi_analog.gds
load romsi_analog

# give every port its use and direction
# Magic changes a port's use or class only with a box present, although the box marks nothing here.
box values 0 0 1 1
array set use {avdd power dvdd power avss ground dvss ground}
array set class {vout output padtop inout padbot inout vref inout vexc inout vres inout
                 avdd inout avss inout dvdd inout dvss inout}
set names {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    set name [port $index name]
    port $index use [expr {[info exists use($name)] ? $use($name) : "signal"}]
    port $index class [expr {[info exists class($name)] ? $class($name) : "input"}]
    lappend names $name
    if {$index == [port last]} break
}
puts "romsi_analog has [llength $names] ports: $names"

# write the abstract, everything but the pins hidden as obstruction
file mkdir build/lef
lef write build/lef/romsi_analog.lef -hide
quit -noprompt
