#!/usr/bin/env tclsh
# sequencer through the OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {slow fast}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc progress {message} {
    puts stderr "flow: $message"
}

proc usage {} {
    puts stderr "usage: tclsh benches/flow.tcl \[WORK_FOLDER\]   (default \$SIGNOFF_DIR/flow)"
    puts stderr "       tclsh benches/flow.tcl --reports REPORTS_FOLDER"
    exit 2
}

proc read_text {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# count the detailed router's violations, three lines each
# The router leaves the report empty when the routing is clean.
proc route_violations {path} {
    set count 0
    set expected type
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        switch -- $expected {
            type {
                if {![regexp {^violation type: \S} $line]} { error "$path:$number: expected a violation type" }
                incr count
                set expected srcs
            }
            srcs {
                if {![regexp {^\s+srcs:} $line]} { error "$path:$number: expected the violation's sources" }
                set expected bbox
            }
            bbox {
                set point {\(\s*[-0-9.]+,\s*[-0-9.]+\s*\)}
                if {![regexp "^\\s+bbox = $point - $point on Layer \\S+\\s*\$" $line]} {
                    error "$path:$number: expected the violation's box"
                }
                set expected type
            }
        }
    }
    if {$expected ne "type"} { error "$path: the last violation is cut short" }
    return $count
}

# read the worst setup (max) and hold (min) slack of each corner
proc corner_slacks {path} {
    global number_pattern
    set slacks [dict create]
    set corner ""
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            if {[dict exists $slacks $corner]} { error "$path:$number: corner $corner comes twice" }
            dict set slacks $corner [dict create]
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> check value]} {
            if {$corner eq ""} { error "$path:$number: slack before any corner" }
            # An unconstrained corner reports about 1e30.
            if {![regexp $number_pattern $value] || abs($value) >= 1e6} {
                error "$path:$number: slack $value is no finite number"
            }
            if {[dict exists $slacks $corner $check]} { error "$path:$number: $check slack of $corner comes twice" }
            dict set slacks $corner $check $value
        } else {
            error "$path:$number: unexpected line: $line"
        }
    }
    return $slacks
}

# return the violation count and the worst setup and hold slack over the corners
proc read_reports {folder} {
    global corners
    progress "reading reports in $folder"
    set violations [route_violations [file join $folder 5_route_drc.rpt]]
    set path [file join $folder 6_corner_slack.rpt]
    set slacks [corner_slacks $path]
    foreach corner [dict keys $slacks] {
        if {$corner ni $corners} { error "$path: unexpected corner $corner" }
    }
    set setup {}
    set hold {}
    foreach corner $corners {
        if {![dict exists $slacks $corner]} { error "$path: no corner $corner" }
        foreach check {max min} {
            if {![dict exists $slacks $corner $check]} { error "$path: no $check slack at corner $corner" }
        }
        lappend setup [dict get $slacks $corner max]
        lappend hold [dict get $slacks $corner min]
        progress "corner $corner: setup slack [dict get $slacks $corner max] ns, hold slack [dict get $slacks $corner min] ns"
    }
    progress "$violations routing violations"
    return [list $violations [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# run ORFS into the work folder, its log beside the results
proc run_flow {work} {
    global root env
    set flow_home /opt/orfs/flow
    if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} { set flow_home $env(FLOW_HOME) }
    set flow_home [file normalize $flow_home]
    if {[string first "$flow_home/" "$work/"] == 0} { error "the work folder $work lies inside $flow_home" }

    # start afresh, because make would keep results that predate a change of the constraints or the config
    foreach folder {logs objects reports results} { file delete -force [file join $work $folder] }
    file mkdir $work
    set log_file [file join $work flow.log]
    set log [open $log_file w]

    # run the stages, echoing each one's start
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2]
    progress "running ORFS into $work, log in $log_file"
    set start [clock seconds]
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} { progress "stage $stage" }
    }
    set failed [catch {close $pipe}]
    close $log

    # show the end of the log of a failed run
    if {$failed} {
        set lines [split [string trimright [read_text $log_file]] "\n"]
        foreach line [lrange $lines end-14 end] { puts stderr "    $line" }
        error "ORFS failed, see $log_file"
    }
    progress "ORFS finished in [expr {[clock seconds] - $start}] s"
    return [file join $work reports sky130hd oleslope_seq base]
}

# pick the mode
if {[lindex $argv 0] eq "--reports"} {
    if {[llength $argv] != 2} usage
    set reports [lindex $argv 1]
} else {
    if {[llength $argv] > 1} usage
    if {[llength $argv] == 1} {
        set work [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        usage
    }
    if {[catch {run_flow [file normalize $work]} reports]} {
        progress $reports
        exit 1
    }
}

# print the figures
if {[catch {read_reports $reports} figures]} {
    progress $figures
    exit 1
}
lassign $figures violations setup hold
puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
