#!/usr/bin/env tclsh
# oleslope end-point linearity from a VIN sweep

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

# codes 0 to 255 unless a test names a shorter range
set first_code 0
set last_code 255
if {[lindex $argv 0] eq "-codes"} {
    lassign $argv - first_code last_code
    set argv [lrange $argv 3 end]
    if {![string is integer -strict $first_code] || ![string is integer -strict $last_code]
        || $last_code - $first_code < 3} {
        fail "-codes needs a first and a last code at least three apart"
    }
}
if {[llength $argv] < 1 || [llength $argv] > 2} { fail "usage: linearity.tcl \[-codes FIRST LAST\] TRANSFER \[PER_CODE\]" }
lassign $argv transfer per_code

# read "vin code" lines, with ovf, udf and in chop mode paired after them from the model's sweep, in equal VIN steps
if {![file exists $transfer]} { fail "missing $transfer" }
set handle [open $transfer]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set points {}
foreach line $lines {
    if {[regexp {^\s*#} $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields vin code
    if {[llength $fields] ni {2 4 5} || ![string is double -strict $vin] || ![string is integer -strict $code]
        || $code < 0 || $code > 255 || [llength [lsearch -all -not -inline -regexp [lrange $fields 2 end] {^[01]$}]]} {
        fail "$transfer: cannot read '$line'"
    }
    lappend points [list $vin $code]
}
set inputs {}
set codes {}
foreach point [lsort -real -index 0 $points] {
    lappend inputs [lindex $point 0]
    lappend codes [lindex $point 1]
}
if {[llength $inputs] < 2} { fail "$transfer holds too few points" }
set first [lindex $inputs 0]
set step [expr {([lindex $inputs end] - $first)/([llength $inputs] - 1)}]
if {$step <= 0} { fail "$transfer: VIN does not rise" }
for {set k 1} {$k < [llength $inputs]} {incr k} {
    set expected [expr {$first + $k*$step}]
    if {abs([lindex $inputs $k] - $expected) > 0.01*$step} { fail "$transfer: VIN step changes at line [expr {$k + 1}]" }
}
if {[lindex $codes 0] != $first_code} { fail "$transfer starts at code [lindex $codes 0], not $first_code" }
if {[tcl::mathfunc::max {*}$codes] > $last_code} { fail "$transfer reaches beyond code $last_code" }

# transition k lies after every point that reads below k, which holds for a noisy edge too
# A code that the sweep never reaches has its transition past the sweep's end.
set first_transition [expr {$first_code + 1}]
set unreached 0
for {set k $first_transition} {$k <= $last_code} {incr k} {
    set below 0
    foreach code $codes { if {$code < $k} { incr below } }
    if {$below == [llength $codes]} { incr unreached }
    set transition($k) [expr {$first - $step/2.0 + $below*$step}]
}

# end-point line through the first and last transitions
set width [expr {($transition($last_code) - $transition($first_transition))/double($last_code - $first_transition)}]
if {$width < 8*$step*(1.0 - 1e-9)} { fail "$transfer has [format %.1f [expr {$width/$step}]] steps a code, fewer than 8" }
set inl_worst 0.0
set dnl_worst 0.0
set widest {}
set narrowest {}
set missing 0
set rows {}
for {set k $first_transition} {$k <= $last_code} {incr k} {
    set inl [expr {($transition($k) - $transition($first_transition))/$width - ($k - $first_transition)}]
    set dnl [expr {$k < $last_code ? ($transition([expr {$k + 1}]) - $transition($k))/$width - 1.0 : 0.0}]
    if {$k < $last_code && $dnl <= -0.999} { incr missing }
    if {abs($inl) > abs($inl_worst)} { set inl_worst $inl }
    if {abs($dnl) > abs($dnl_worst)} { set dnl_worst $dnl }
    if {$k < $last_code && ($widest eq "" || $dnl > $widest)} { set widest $dnl }
    if {$k < $last_code && ($narrowest eq "" || $dnl < $narrowest)} { set narrowest $dnl }
    lappend rows [format "%d %.9f %.6f %.6f" $k $transition($k) $dnl $inl]
}

# per-code table for plots
if {$per_code ne ""} {
    set handle [open $per_code w]
    puts $handle "# code transition_v dnl_lsb inl_lsb"
    puts $handle [join $rows "\n"]
    close $handle
}

puts [format "inl_lsb = %.6f" [expr {abs($inl_worst)}]]
puts [format "dnl_lsb = %.6f" [expr {abs($dnl_worst)}]]
puts [format "inl_signed_lsb = %.6f" $inl_worst]
puts [format "lsb_mv = %.6f" [expr {$width*1e3}]]
puts [format "widest_code_lsb = %.6f" [expr {1.0 + $widest}]]
puts [format "narrowest_code_lsb = %.6f" [expr {1.0 + $narrowest}]]
puts "missing_codes = $missing"
puts "unreached_codes = $unreached"
