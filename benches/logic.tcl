#!/usr/bin/env tclsh
# Logic testbench around the model in Icarus Verilog, run from the project root

set build [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
set image $build/kadwell_logic_tb
set log $build/kadwell_logic_tb.log
file mkdir $build

proc stop {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# Compile
if {[catch {exec iverilog -g2012 -o $image rtl/kadwell_logic.sv model/kadwell_model.sv tb/kadwell_logic_tb.sv 2>@1} output]} {
    puts stderr $output
    stop "compilation failed"
}

# Simulate
if {[catch {exec vvp -n $image +folder=$build 2>@1} output]} {
    puts stderr $output
    stop "simulation failed"
}
set handle [open $log w]
puts $handle $output
close $handle

# Figures
foreach name {failures unknown_outputs} {
    set matches [regexp -all -inline -line "^$name = (\\d+)\\s*$" $output]
    if {[llength $matches] != 2} {
        stop "expected one line '$name = N' in $log"
    }
    puts "$name = [lindex $matches 1]"
}
