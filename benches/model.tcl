#!/usr/bin/env tclsh
# oleslope model bench

set root [file normalize [file join [file dirname [info script]] ..]]
set benches [file join $root benches]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc progress {message} {
    puts stderr "model: $message"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set run $env(SIGNOFF_DIR)
set parameters_only [expr {$argv eq "parameters"}]
if {!$parameters_only && [llength $argv] > 0} { fail "usage: model.tcl \[parameters\]" }
set steps_per_code [expr {[info exists env(SIGNOFF_STEPS_PER_CODE)] ? $env(SIGNOFF_STEPS_PER_CODE) : 16}]
if {![string is double -strict $steps_per_code] || $steps_per_code != round($steps_per_code) || $steps_per_code < 8} {
    fail "steps_per_code must be a whole number of at least 8"
}
set steps_per_code [expr {round($steps_per_code)}]

# stop any one simulation after 20 minutes, so that a hung run fails
set limit 1200

# inline a bench file and its includes
# The kit's models and every cell come from signoff's header and netlist, so a deck's own
# includes of analog/ cells are dropped, and oleslope_analog.spice is inlined without its includes.
proc expand {path {depth 0}} {
    global root
    if {$depth > 8} { fail "includes nested too deep at $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set result {}
    set analog [file join $root analog]
    foreach line [lrange $lines [expr {$depth == 0 ? 1 : 0}] end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> target]} {
            set target [file normalize [file join [file dirname $path] $target]]
            if {[file dirname $target] eq $analog} {
                if {[file tail $target] eq "oleslope_analog.spice"} {
                    lappend result {*}[expand $target [expr {$depth + 1}]]
                }
                continue
            }
            lappend result {*}[expand $target [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        } elseif {[regexp {^(.*sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(".*)$} $line -> head target tail]} {
            lappend result "$head[cosim_link [file join $root $target]]$tail"
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

# link a d_cosim image into the run folder under a lower-case name
# ngspice lowers the case of a path in sim_args, and Icarus then finds no file.
proc cosim_link {target} {
    global run
    set name "cosim_[string tolower [file tail $target]]"
    file delete [file join $run $name]
    file link -symbolic [file join $run $name] $target
    return "./$name"
}

# write a deck from a bench file with parameter overrides
proc write_deck {source name {overrides {}}} {
    global run env
    set handle [open $source]
    gets $handle title
    close $handle
    set body {}
    foreach line [expand $source] {
        set skip 0
        dict for {parameter value} $overrides {
            if {[regexp -nocase "^\\s*\\.param\\s+$parameter\\s*=\\s*\\S+\\s*$" $line]} { set skip 1 }
        }
        if {!$skip} { lappend body $line }
    }
    set handle [open [file join $run $name.sp] w]
    puts $handle $title
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join $body "\n"]
    dict for {parameter value} $overrides { puts $handle ".param $parameter=$value" }
    puts $handle ".end"
    close $handle
}

# check a finished ngspice log
proc check_log {name} {
    global run
    set log [file join $run $name.log]
    if {![file exists $log]} { fail "$name left no log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        # skip dynamic gmin stepping's failure, because ngspice then tries true gmin stepping and reports that
        if {[regexp {^\s*Warning: Dynamic gmin stepping failed\s*$} $line]} continue
        if {[regexp {^\s*(Error|ERROR|Fatal)\y} $line] || [regexp -nocase {\yfailed\y} $line]
            || [regexp {Unable to open input file} $line]} {
            fail "$name: [string trim $line] (see $log)"
        }
    }
    return $text
}

# run one deck to the end
proc simulate {name} {
    global run limit
    progress "running $name"
    if {[catch {exec sh -c "cd '$run' && timeout $limit ngspice -b $name.sp > $name.log 2>&1"}]} {
        fail "ngspice stopped on $name (see [file join $run $name.log])"
    }
    return [check_log $name]
}

# start one deck in the background
proc start {name} {
    global run limit
    exec sh -c "cd '$run' && { timeout $limit ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status; }" &
}

# wait for a background run's status file and return its exit code
# The run's own time-out ends a hung run, so the wait ends too.
proc wait_status {status} {
    while {![file exists $status] || [file size $status] == 0} { after 1000 }
    set handle [open $status]
    set code [string trim [read $handle]]
    close $handle
    return $code
}

# wait for a deck started in the background and check its log
proc finish {name} {
    global run
    if {[wait_status [file join $run $name.status]] ne "0"} { fail "ngspice stopped on $name (see [file join $run $name.log])" }
    return [check_log $name]
}

# read one "name = number" figure from a log
proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name"
    }
    return $value
}

file mkdir $run
set handle [open [file join $run .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# compile the model with the sequencer
set vvp [file join $run model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl oleslope_seq.sv] \
        [file join $root model oleslope_analog_model.sv] [file join $root model oleslope_model.sv] \
        [file join $benches model_sweep.sv]} message]} {
    fail "iverilog: $message"
}

# transistor conversions at mid-scale and 0.4 LSB above it, in the background
set conversions [dict create mid 0.5 above [expr {0.5 + 0.4/256.0}]]
if {$parameters_only} { set conversions {} }
dict for {point vin_fs} $conversions {
    write_deck [file join $benches conversion.sp] conversion_$point [dict create vin_fs $vin_fs]
    start conversion_$point
}
if {!$parameters_only} { progress "transistor conversions started" }

# comparator drift over a 10-bit frame, in the background
# INTEGRATE takes OUT below INN, so the preamplifier is held 300 mV to that side.
write_deck [file join $benches comparator_drift.sp] model_drift [dict create hold_mv -300]
start model_drift

# block simulations for the model's parameters
foreach block {ota switch rc reset} {
    write_deck [file join $benches model_$block.sp] model_$block
    simulate model_$block
}

# charge that RESET leaves with the chopper flipped on clock 1, in chop mode
write_deck [file join $benches model_reset.sp] model_reset_chop [dict create chop_mode 1]
simulate model_reset_chop

# leakage into INN with the chopper flipped
write_deck [file join $benches model_switch.sp] model_switch_chop [dict create chop 1]
simulate model_switch_chop

# comparator on the de-integration ramp that R_int and C_int give at this corner
if {[catch {exec tclsh [file join $benches model_params.tcl] --slope $run $env(SIGNOFF_TEMP) 2>@1} slope]} {
    fail "ramp slope: $slope"
}
write_deck [file join $benches model_comparator.sp] model_comparator [dict create ramp_v_per_s [figure $slope ramp_v_per_s]]
simulate model_comparator

# wait for the drift run
finish model_drift

# parameters at this corner
progress "extracting parameters"
if {[catch {exec tclsh [file join $benches model_params.tcl] $run $env(SIGNOFF_TEMP) 2>@1} parameter_figures]} {
    fail "parameter extraction: $parameter_figures"
}
if {$parameters_only} {
    puts $parameter_figures
    exit 0
}

# start converting a list of VIN with the model in the background, each VIN for the given
# frames, in chop mode or not
proc start_sweep {name inputs {chop 0} {frames 1} {offset_mv 0}} {
    global run vvp limit
    set handle [open [file join $run $name.vin] w]
    foreach vin $inputs { puts $handle [format %.9f $vin] }
    close $handle
    file delete [file join $run $name.sweep_status]
    exec sh -c "cd '$run' && { timeout $limit vvp -n '$vvp' +model_params=model.params +vin_list=$name.vin \
        +transfer=$name.txt +chop=$chop +frames_per_vin=$frames +chopped_offset_mv=$offset_mv > $name.vvp.log 2>&1; \
        echo \$? > $name.sweep_status; }" &
}

# wait for a model sweep and return its lines, one a frame
proc finish_sweep {name expected} {
    global run
    if {[wait_status [file join $run $name.sweep_status]] ne "0"} { fail "model run $name stopped (see [file join $run $name.vvp.log])" }
    set handle [open [file join $run $name.txt]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] != $expected} { fail "model run $name converted [llength $lines] frames of $expected" }
    return $lines
}

# convert a list of VIN with the model and wait for it
proc model_sweep {name inputs {chop 0} {frames 1} {offset_mv 0}} {
    start_sweep $name $inputs $chop $frames $offset_mv
    return [finish_sweep $name [expr {[llength $inputs]*$frames}]]
}

# sweep every code from half an LSB below zero to half an LSB above 255
set lsb [expr {0.5/256.0}]
set inputs {}
set count [expr {256*$steps_per_code}]
for {set k 0} {$k < $count} {incr k} {
    lappend inputs [expr {1.0 + (($k + 0.5)/$steps_per_code - 0.5)*$lsb}]
}
# Every code with chop low, and in chop mode with a stated offset of the pair and mirror,
# each frame's code combining it with the frame before, whose VIN lies one step lower.
# The three sweeps run side by side.
progress "model sweeps of $count conversions, chop low and in chop mode at 0.65 and 1.5 mV chopped offset"
start_sweep transfer $inputs
set chop_tags {}
foreach offset_mv {0.65 1.5} {
    set tag chop_[string map {. p} $offset_mv]
    lappend chop_tags $tag $offset_mv
    start_sweep $tag $inputs 1 1 $offset_mv
}
finish_sweep transfer $count
if {[catch {exec tclsh [file join $benches linearity.tcl] [file join $run transfer.txt] [file join $run linearity.txt] 2>@1} linearity_figures]} {
    fail "linearity: $linearity_figures"
}
set chop_figures {}
foreach {tag offset_mv} $chop_tags {
    finish_sweep $tag $count
    if {[catch {exec tclsh [file join $benches linearity.tcl] [file join $run $tag.txt] [file join $run ${tag}_linearity.txt] 2>@1} text]} {
        fail "linearity in chop mode at $offset_mv mV: $text"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { lappend chop_figures "${tag}_$name = $value" }
    }
}

# model codes at the two conversion points, two frames in chop mode as the conversion bench runs
# The first frame's code is its own, and the second frame's combines the pair.
set model_codes [dict create]
set model_pairs [dict create]
dict for {point vin_fs} $conversions {
    lassign [model_sweep model_$point [list [expr {1.0 + $vin_fs*0.5}]] 1 2] first second
    if {[lindex $first 4] != 0 || [lindex $second 4] != 1} { fail "model run model_$point: paired reads [lindex $first 4] and [lindex $second 4]" }
    dict set model_codes $point [lindex $first 1]
    dict set model_pairs $point [lindex $second 1]
}

# wait for the transistors
progress "waiting for the transistor conversions"
set transistor_codes [dict create]
set transistor_pairs [dict create]
dict for {point vin_fs} $conversions {
    set text [finish conversion_$point]
    dict set transistor_codes $point [expr {round([figure $text code])}]
    dict set transistor_pairs $point [expr {round([figure $text pair_code])}]
}

# figures
puts $parameter_figures
puts $linearity_figures
puts [join $chop_figures "\n"]
foreach point {mid above} {
    puts "model_code_$point = [dict get $model_codes $point]"
    puts "transistor_code_$point = [dict get $transistor_codes $point]"
    puts "model_pair_$point = [dict get $model_pairs $point]"
    puts "transistor_pair_$point = [dict get $transistor_pairs $point]"
}
puts "agreement_lsb = [expr {[dict get $model_codes mid] - [dict get $transistor_codes mid]}]"
puts "agreement_above_lsb = [expr {[dict get $model_codes above] - [dict get $transistor_codes above]}]"
puts "agreement_pair_lsb = [expr {[dict get $model_pairs mid] - [dict get $transistor_pairs mid]}]"
puts "agreement_pair_above_lsb = [expr {[dict get $model_pairs above] - [dict get $transistor_pairs above]}]"
