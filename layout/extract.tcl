# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

set gds_file build/layout/csa_core.gds
set out_file build/layout/csa_core.spice
set ports {inn inp out vdd vss ib}
set work build/layout/extract
file mkdir $work

drc off
gds read $gds_file
load csa_core

cd $work
extract style ngspice()
extract do capacitance
extract no resistance
extract do coupling
extract all

ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o csa_core.spice
cd [file join {*}[lrepeat [llength [file split $work]] ..]]

# the labelled nets become the ports, in the schematic's order
set in [open [file join $work csa_core.spice]]
set text [read $in]
close $in
regsub -line {^\.subckt csa_core.*$} $text ".subckt csa_core $ports" text
set out [open $out_file w]
puts -nonewline $out $text
close $out
puts "wrote $out_file"
quit -noprompt
