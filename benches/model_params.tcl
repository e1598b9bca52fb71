#!/usr/bin/env tclsh
# oleslope model parameters from the block simulations

proc fail {message} {
    puts stderr "model_params: $message"
    exit 1
}

set slope_only [expr {[lindex $argv 0] eq "--slope"}]
if {$slope_only} { set argv [lrange $argv 1 end] }
if {[llength $argv] ni {2 3}} { fail "usage: model_params.tcl \[--slope\] RUN_DIR TEMP_C \[PARAMS\]" }
lassign $argv run temp params
if {$params eq ""} { set params [file join $run model.params] }
if {![string is double -strict $temp]} { fail "temperature '$temp' is not a number" }

proc slurp {path} {
    if {![file exists $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# one "name = number" figure of a block log
proc figure {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2} { fail "expected one figure $name, found [expr {[llength $values]/2}]" }
    set value [lindex $values 1]
    if {![string is double -strict $value]} { fail "figure $name is '$value'" }
    return $value
}

# columns of a wrdata file with a header line of vector names
proc columns {path count} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[llength $lines] < 3} { fail "$path holds too few points" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} { fail "$path: line '$line' has [llength $fields] fields, not $count" }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "$path: '$field' is not a number" }
        }
        lappend rows $fields
    }
    return $rows
}

set rc [slurp [file join $run model_rc.log]]

# R_int at temperature with res_xhigh_po's body coefficients, which ngspice drops
# tc1 follows the sheet resistance of the corner, as in the kit's resbody model (tnom 25 C).
set r_sim [figure $rc r_int_sim_ohm]
set sheet [figure $rc sheet_ohm]
set c_int [figure $rc c_int_f]
if {$r_sim <= 0 || $c_int <= 0 || $sheet <= 0} { fail "R_int, C_int and the sheet resistance must be positive" }
set tc1 [expr {-1.47e-3 - 5e-7*$sheet}]
set tc2 2.7e-6
set dt [expr {$temp - 25.0}]
set r_int [expr {$r_sim*(1.0 + $tc1*$dt + $tc2*$dt*$dt)}]

# de-integration ramp on C_int, 0.5 V across R_int, for the comparator's threshold run
if {$slope_only} {
    puts [format "ramp_v_per_s = %.6g" [expr {0.5/($r_int*$c_int)}]]
    exit 0
}

set ota [slurp [file join $run model_ota.log]]
set switch [slurp [file join $run model_switch.log]]
set switch_chop [slurp [file join $run model_switch_chop.log]]
set reset [slurp [file join $run model_reset.log]]
set reset_chop [slurp [file join $run model_reset_chop.log]]
set comparator [slurp [file join $run model_comparator.log]]
set drift [slurp [file join $run model_drift.log]]

# R_int's delay scales with its resistance
set r_int_delay [expr {[figure $rc r_int_delay_ns]*$r_int/$r_sim}]
if {$r_int_delay < 0} { fail "R_int delay $r_int_delay ns is negative" }

# OTA table, OUT rising, with the vd that holds each OUT, and its least gain and offset
# The sweep runs from high level shift to low, so OUT comes in rising order. The gain is
# taken over 0.35 to 1.1 V, and the offset where RESET leaves OUT, on INN itself:
# OUT = 1 V - vd(OUT).
proc ota_table {path} {
    set rows [columns $path 3]
    set previous {}
    foreach row $rows {
        lassign $row sweep out vd
        if {$previous ne "" && $out <= [lindex $previous 0] + 1e-6} { fail "OTA transfer: OUT is not rising at $out V" }
        set previous [list $out $vd]
    }

    set gain_min {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] - out0 vd0
        lassign [lindex $rows $k] - out1 vd1
        if {$out0 < 0.35 - 1e-9 || $out1 > 1.1 + 1e-9} continue
        if {$vd1 <= $vd0} { fail "OTA transfer: vd does not rise between $out0 and $out1 V" }
        set gain [expr {($out1 - $out0)/($vd1 - $vd0)}]
        if {$gain_min eq "" || $gain < $gain_min} { set gain_min $gain }
    }
    if {$gain_min eq ""} { fail "OTA transfer does not span 0.35 to 1.1 V" }

    set offset {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] - out0 vd0
        lassign [lindex $rows $k] - out1 vd1
        set f0 [expr {$out0 + $vd0 - 1.0}]
        set f1 [expr {$out1 + $vd1 - 1.0}]
        if {$f0 <= 0 && $f1 > 0} {
            set fraction [expr {-$f0/($f1 - $f0)}]
            set offset [expr {-($vd0 + $fraction*($vd1 - $vd0))}]
            break
        }
    }
    if {$offset eq ""} { fail "OTA transfer never holds OUT on INN" }
    return [list $rows $gain_min $offset]
}
lassign [ota_table [file join $run ota_transfer.txt]] ota_rows gain_low offset
lassign [ota_table [file join $run ota_transfer_chop.txt]] ota_chop_rows gain_high offset_chop
set gain_min [expr {min($gain_low, $gain_high)}]

# S_in over VIN
set ron_rows [columns [file join $run ron_in.txt] 2]
foreach row $ron_rows {
    if {[lindex $row 1] <= 0} { fail "S_in resistance [lindex $row 1] is not positive" }
}

set ron_ref [figure $switch ron_ref_ohm]
set ron_reset [figure $switch ron_reset_ohm]
set leak_inn [expr {[figure $switch leak_inn_pa]*1e-12}]
set leak_inn_chop [expr {[figure $switch_chop leak_inn_pa]*1e-12}]
set reset_step [figure $reset reset_v]
set reset_step_chop [figure $reset_chop reset_v]
set cmp_offset [figure $comparator cmp_offset_v]
# The drift deck holds the zero for 517 us, from CZ falling to the inputs tied again.
set cmp_drift [expr {[figure $drift drift_mv]*1e-3/517e-6}]
set cmp_delay [figure $comparator cmp_delay_ns]
if {$ron_ref <= 0 || $ron_reset <= 0 || $cmp_delay < 0} { fail "switch resistance or comparator delay out of range" }

# parameter file for the model
set handle [open $params w]
puts $handle "r_int_ohm $r_int"
puts $handle "c_int_f $c_int"
puts $handle "ron_ref_ohm $ron_ref"
puts $handle "ron_reset_ohm $ron_reset"
puts $handle "r_int_delay_ns $r_int_delay"
puts $handle "leak_inn_a $leak_inn"
puts $handle "leak_inn_chop_a $leak_inn_chop"
puts $handle "reset_step_v $reset_step"
puts $handle "reset_step_chop_v $reset_step_chop"
puts $handle "cmp_offset_v $cmp_offset"
puts $handle "cmp_drift_v_per_s $cmp_drift"
puts $handle "cmp_delay_ns $cmp_delay"
foreach row $ota_rows { puts $handle "ota_point [lindex $row 1] [lindex $row 2]" }
foreach row $ota_chop_rows { puts $handle "ota_chop_point [lindex $row 1] [lindex $row 2]" }
foreach row $ron_rows { puts $handle "ron_in_point [lindex $row 0] [lindex $row 1]" }
close $handle

# main parameters as figures
puts [format "r_int_mohm = %.6g" [expr {$r_int*1e-6}]]
puts [format "r_int_tc_factor = %.6g" [expr {$r_int/$r_sim}]]
puts [format "c_int_pf = %.6g" [expr {$c_int*1e12}]]
puts [format "ota_gain_min_db = %.6g" [expr {20*log10($gain_min)}]]
puts [format "ota_offset_mv = %.6g" [expr {$offset*1e3}]]
puts [format "ota_offset_chop_mv = %.6g" [expr {$offset_chop*1e3}]]
puts [format "leak_inn_pa = %.6g" [expr {$leak_inn*1e12}]]
puts [format "leak_inn_chop_pa = %.6g" [expr {$leak_inn_chop*1e12}]]
puts [format "r_int_delay_ns = %.6g" $r_int_delay]
puts [format "reset_step_mv = %.6g" [expr {$reset_step*1e3}]]
puts [format "reset_step_chop_mv = %.6g" [expr {$reset_step_chop*1e3}]]
puts [format "flip_residue_mv = %.6g" [expr {($reset_step_chop - $reset_step)*1e3}]]
puts [format "cmp_offset_mv = %.6g" [expr {$cmp_offset*1e3}]]
puts [format "cmp_drift_uv_per_ms = %.6g" [expr {$cmp_drift*1e3}]]
puts [format "cmp_delay_ns = %.6g" $cmp_delay]
