if {$argc != 2} {
    error "usage: yosys -p 'tcl scripts/sequencer_spice.tcl NETLIST.v OUTPUT.spice'"
}
lassign $argv netlist output
set top awash_sequencer
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# KIT PORT ORDER
set handle [open $kit r]
set ports [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        dict set ports $cell [regexp -all -inline {\S+} $pins]
    }
}
close $handle

set handle [open $netlist r]
set text [read $handle]
close $handle
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]]
if {[llength $used] == 0} {
    error "$netlist has no kit cells"
}

# BLACKBOXES
# Each kit cell becomes a blackbox whose ports follow its SPICE subcircuit,
# because write_spice connects them in the module's order.
set blackboxes [file join [file dirname $output] kit_cells.v]
set handle [open $blackboxes w]
foreach cell $used {
    if {![dict exists $ports $cell]} {
        error "$cell is not in $kit"
    }
    set pins [dict get $ports $cell]
    puts $handle "(* blackbox *) module $cell ([join $pins {, }]);"
    foreach pin $pins {
        puts $handle "  inout $pin;"
    }
    puts $handle "endmodule"
}
close $handle

yosys read_verilog -lib $blackboxes
yosys read_verilog $netlist
yosys hierarchy -check -top $top

# SUPPLIES
# Wells are tied to their rails, as in the kit's own cells.
yosys cd $top
foreach pin {VPWR VGND} {
    yosys add -input $pin 1
}
set supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
set instances [regexp -all -inline {sky130_fd_sc_hd__\w+\s+(\\\S+|\w+)\s*\(} $text]
if {[llength $instances] == 0} {
    error "no cell instances found in $netlist"
}
foreach {-> instance} $instances {
    set name [string trimleft $instance \\]
    dict for {pin net} $supplies {
        yosys connect -port $name $pin $net
    }
}
yosys cd

# The top is written as a subcircuit only without the top attribute.
# The supplies VPWR and VGND come last among the ports.
yosys setattr -mod -unset top $top
yosys write_spice -big_endian -neg VGND -pos VPWR $output
