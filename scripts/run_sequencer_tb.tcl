source [file join [file dirname [info script]] logic_bench.tcl]

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/sequencer_tb"}]
file mkdir $work
set image [file join $work sequencer_tb.vvp]

# BUILD
exec iverilog -g2012 -Wall -o $image -s sequencer_tb \
    rtl/awash_sequencer.sv model/awash_sh_model.sv model/awash_clocks.sv benches/sequencer_tb.sv 2>@1

# RUN
# Icarus exits 0 on most run-time errors, so the end marker and the counts decide.
set output [exec vvp -n $image 2>@1]
set handle [open [file join $work sequencer_tb.log] w]
puts $handle $output
close $handle

set counts [logic::counts $output {checks failures reset_unknowns}]
logic::finished $output $counts
foreach line [split $output \n] {
    if {[string match "FAIL*" $line] || [string match "UNKNOWN*" $line]} {
        puts $line
    }
}
dict for {name value} $counts {
    puts "$name = $value"
}
