# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

set gds_file build/layout/csa_core.gds
set out_file build/layout/extract/csa_core.magic.spice
set ports {inn inp out vdd vss ib}
set work build/layout/extract
set top [pwd]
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
ext2spice -d -o csa_core.spice
cd $top

# the labelled nets become the ports, in the schematic's order
set in [open [file join $work csa_core.spice]]
set text [read $in]
close $in
regsub -line {^\.subckt csa_core.*$} $text ".subckt csa_core $ports" text

# merged fingers come out as one finger times M, which ngspice applies outside the kit's
# model, so the mismatch term (w and mult) would see one finger; the total width goes over
# nf fingers instead, as in the schematic, with the areas and perimeters summed
proc m_to_fingers {line} {
    if {![regexp {^X.* M=(\d+)$} $line -> m] || ![string match *fet* $line]} {return $line}
    set line [regsub { M=\d+$} $line {}]
    foreach key {w ad as pd ps} {
        regexp " $key=(\[0-9.eE+-\]+)(k?)" $line -> value kilo
        if {$kilo eq "k"} {set value [expr {$value * 1000.0}]}
        set line [regsub " $key=\[0-9.eE+-\]+k?" $line " $key=[format %.6g [expr {$value * $m}]]"]
    }
    return "$line nf=$m"
}
set lines {}
foreach line [split $text \n] {lappend lines [m_to_fingers $line]}
set out [open $out_file w]
puts -nonewline $out [join $lines \n]
close $out
puts "wrote $out_file"
quit -noprompt
