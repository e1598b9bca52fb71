#!/usr/bin/env tclsh
# bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set misses_file [file join $root tests known_misses]
set scratch [file join $root build tests]
file mkdir $scratch

# read the cases that are known to fail
set known {}
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*([\w.-]+)} $line -> name]} { lappend known $name }
    }
    close $handle
}

# run one deck and return each figure's list of values, "failed" where a measure found nothing
proc figures {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    catch {exec ngspice -b [file tail $deck] >& $log}
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    # A failed measure is reported as a figure; any other error voids the run.
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y} $line] && ![regexp {^\s*Error: measure\y} $line]} {
            return -code error "ngspice: [string trim $line]"
        }
    }
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s+(at|from|with)\y.*)?\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        } elseif {[regexp -nocase {^\s*(\w+)\s*=?\s*failed} $line -> name]
                  || [regexp -nocase {meas\w*\s+\w+\s+(\w+).*failed} $line -> name]} {
            dict lappend found [string tolower $name] failed
        }
    }
    return $found
}

# run one script case and return its figures, as for a deck
# The command runs from the project's root, and a non-zero exit voids every figure.
proc script_figures {case log} {
    global root
    set handle [open $case]
    set text [read $handle]
    close $handle
    if {![regexp -line {^#\s*command:\s*(.+)$} $text -> command]} {
        return -code error "no command line"
    }
    set here [pwd]
    cd $root
    set status [catch {exec sh -c $command >& $log}]
    cd $here
    if {$status} { return -code error "command failed, see $log" }
    set handle [open $log]
    set output [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# check one case against its expect lines
proc check {deck log} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set expects [regexp -all -inline -line {^[*#]\s*expect(-fail|-each)?\s+(\w+)(.*)$} $text]
    if {[llength $expects] == 0} { return [list "no expect lines"] }
    set reader [expr {[file extension $deck] eq ".case" ? "script_figures" : "figures"}]
    # A run that errors counts only where every expected figure must fail.
    if {[catch {$reader $deck $log} found]} {
        set kinds [lsort -unique [lmap {all kind name wanted} $expects {set kind}]]
        return [expr {$kinds eq "-fail" ? {} : [list $found]}]
    }
    set problems {}
    foreach {all kind name wanted} $expects {
        set name [string tolower $name]
        set got [expr {[dict exists $found $name] ? [dict get $found $name] : "missing"}]
        set numbers [lmap value $got {expr {[string is double -strict $value] ? $value : [continue]}}]
        switch -- $kind {
            -fail {
                if {[llength $numbers] == [llength $got]} { lappend problems "$name gave $got where it must fail" }
            }
            -each {
                set tolerance 0.001
                regexp {^(.*)\swithin\s+(\S+)\s*$} $wanted -> wanted tolerance
                set wanted [string trim $wanted]
                if {[llength $numbers] != [llength $got] || [llength $got] != [llength $wanted]} {
                    lappend problems "$name is {$got}, expected {$wanted}"
                    continue
                }
                foreach value $got expected $wanted {
                    if {abs($value - $expected) > $tolerance} { lappend problems "$name is {$got}, expected {$wanted}"; break }
                }
            }
            default {
                lassign $wanted value tolerance
                if {[llength $got] != 1 || [llength $numbers] != 1} {
                    lappend problems "$name is {$got}, expected one value $value"
                } elseif {abs($got - $value) > $tolerance} {
                    lappend problems "$name is $got, expected $value within $tolerance"
                }
            }
        }
    }
    return $problems
}

set passed 0
set failed 0
set missed 0
foreach deck [lsort [glob -directory $cases *.sp *.case]] {
    set name [file rootname [file tail $deck]]
    puts -nonewline "$name ... "
    flush stdout
    set problems [check $deck [file join $scratch $name.log]]
    if {[llength $problems] == 0} {
        puts "pass"
        incr passed
    } elseif {$name in $known} {
        puts "known miss: [join $problems {; }]"
        incr missed
    } else {
        puts "FAIL: [join $problems {; }]"
        incr failed
    }
}
if {$missed > 0} { puts "known misses: $missed" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
