# LNA macro LEF
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/macro_lef.tcl
# MACRO_CELL, MACRO_GDS, MACRO_NETLIST and MACRO_LEF replace the macro's own names and paths.

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "macro_lef: $message"
    exit 1
}

set cell [setting MACRO_CELL lna_macro]
set gds [setting MACRO_GDS build/gds/$cell.gds]
set netlist [setting MACRO_NETLIST netlist/$cell.spice]
set lef [setting MACRO_LEF build/lef/$cell.lef]

# Pin direction and use, by port name
set pin_kinds {
    lg      {inout  analog}
    src     {inout  analog}
    drain   {inout  analog}
    rfout   {output analog}
    en1     {input  signal}
    st1     {input  signal}
    fn1     {input  signal}
    en2     {input  signal}
    st2     {input  signal}
    fn2     {input  signal}
    ibias   {input  analog}
    vdd     {inout  power}
    vss     {inout  ground}
}

# Read the port order of the .subckt
if {![file readable $netlist]} {
    fail "cannot read the netlist $netlist"
}
set handle [open $netlist]
set text [read $handle]
close $handle
regsub -all {\n\+} $text { } text
set ports {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
    }
}
if {[llength $ports] == 0} {
    fail "no .subckt $cell in $netlist"
}
foreach port $ports {
    if {![dict exists $pin_kinds $port]} {
        fail "port $port of $cell has no pin direction and use in this script"
    }
}
puts "macro_lef: $cell has [llength $ports] ports in $netlist: $ports"

# Load the top cell from the GDS
if {![file readable $gds]} {
    fail "cannot read the layout $gds"
}
gds read $gds
if {[cellname list exists $cell] eq "0"} {
    fail "$gds has no cell $cell"
}
load $cell
select top cell

# Turn the top cell's labels into ports
port makeall
set found {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend found [port $index name]
}
foreach port $ports {
    if {[lsearch -exact $found $port] < 0} {
        fail "port $port has no label on metal in the top cell of $gds"
    }
}

# Drop labels of inner nets, which are no pins of the macro
foreach name [lsort -unique $found] {
    if {[lsearch -exact $ports $name] < 0} {
        puts "macro_lef: label $name is no port of $cell and stays out of the LEF"
        select clear
        findlabel $name
        select area label
        port remove
    }
}

# Number the ports in the .subckt's order, then set each pin's kind
readspice $netlist
set ordered {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend ordered [port $index name]
}
if {$ordered ne $ports} {
    fail "ports of the layout ($ordered) are not those of the .subckt ($ports)"
}
foreach port $ports {
    lassign [dict get $pin_kinds $port] direction use
    port $port class $direction
    port $port use $use
}

# Write the abstract, every metal outside the pins hidden under obstructions
file mkdir [file dirname $lef]
file delete -force $lef
lef write $lef -hide
if {![file exists $lef] || [file size $lef] == 0} {
    fail "Magic wrote no LEF to $lef"
}

# Mark the file as generated
set handle [open $lef]
set body [read $handle]
close $handle
set handle [open $lef w]
puts -nonewline $handle "# Generated from $gds by scripts/macro_lef.tcl with Magic's LEF writer; do not edit by hand.\n$body"
close $handle
puts "macro_lef: wrote $lef with pins $ports"
quit -noprompt
