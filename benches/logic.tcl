#!/usr/bin/env tclsh
# oleslope logic bench

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc progress {message} {
    puts stderr "logic: $message"
}

proc usage {} {
    puts stderr "usage: tclsh benches/logic.tcl"
    puts stderr "       tclsh benches/logic.tcl --read BENCH_OUTPUT \[RESET_OUTPUT\]"
    exit 2
}

proc slurp {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# read the one "name = N" line of a bench's output
proc figure {path name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" [slurp $path]]
    if {[llength $values] == 0} { fail "$path holds no $name line" }
    if {[llength $values] > 2} { fail "$path holds [expr {[llength $values]/2}] $name lines" }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} { fail "$name in $path is '$value', not a count" }
    return [scan $value %d]
}

# read failures and match them against the bench's FAIL lines
proc bench_failures {path} {
    set count [figure $path failures]
    set lines [llength [regexp -all -inline -line {^FAIL} [slurp $path]]]
    if {$lines != $count} { fail "$path reports failures = $count but holds $lines FAIL lines" }
    return $count
}

# read figures from saved outputs
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] < 2 || [llength $argv] > 3} usage
    set figures [list failures [bench_failures [lindex $argv 1]]]
    if {[llength $argv] == 3} { lappend figures unknown_outputs [figure [lindex $argv 2] unknown_outputs] }
    foreach {name value} $figures { puts "$name = $value" }
    exit 0
}
if {[llength $argv] > 0} usage

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { fail "SIGNOFF_DIR is not set" }
set run $env(SIGNOFF_DIR)
file mkdir $run
set sequencer [file join $root rtl oleslope_seq.sv]
set model [list [file join $root model oleslope_analog_model.sv] [file join $root model oleslope_model.sv]]
set tests [file join $root tests logic]

# compile both testbenches
# The old image is deleted first, so a compile that writes nothing can't pass on a stale one.
proc compile {name sources} {
    global run
    set image [file join $run $name.vvp]
    file delete $image
    progress "compiling $name"
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "iverilog on $name: $message"
    }
    if {![file isfile $image]} { fail "iverilog wrote no $image" }
    return $image
}
set logic_image [compile oleslope_logic_tb [list $sequencer {*}$model [file join $tests oleslope_logic_tb.sv]]]
set reset_image [compile oleslope_reset_tb [list $sequencer [file join $tests oleslope_reset_tb.sv]]]

# run one image and keep its output
proc simulate {image name args} {
    global run
    set log [file join $run $name.log]
    progress "running $name"
    if {[catch {exec timeout 600 vvp -n $image {*}$args > $log 2>@1}]} {
        fail "vvp stopped on $name (see $log)"
    }
    set text [slurp $log]
    if {[regexp -line {^(FATAL|ERROR|VVP error).*$} $text line]} { fail "$name: $line (see $log)" }
    return $log
}

# run the reset test, which needs no model parameters
set reset_log [simulate $reset_image oleslope_reset_tb]
set unknowns [figure $reset_log unknown_outputs]
progress "reset test: $unknowns unknown output bits"

# simulate the blocks for the model parameters
progress "block simulations for the model parameters"
set parameters_log [file join $run logic_parameters.log]
set parameters [file join $run model.params]
file delete $parameters
if {[catch {exec tclsh [file join $root benches model.tcl] parameters > $parameters_log 2>@ stderr}]} {
    fail "model parameters failed"
}
if {![file isfile $parameters]} { fail "model.tcl wrote no $parameters" }

# run the self-checking bench around the model, as the blocks give it and with a stated
# chopped offset of 1.5 mV, where one frame of a pair clamps near either end of the range
set logic_log [simulate $logic_image oleslope_logic_tb +model_params=$parameters]
set offset_log [simulate $logic_image oleslope_logic_tb_offset +model_params=$parameters +chopped_offset_mv=1.5]
set failures [expr {[bench_failures $logic_log] + [bench_failures $offset_log]}]
progress "sequencer bench: $failures failed checks"

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
