# Equations study

lappend auto_path [file dirname [file normalize [info script]]]
package require deltazeros::model

# Poles of the plan's budget, GHz
set budget {
    tt   {z1 1.0  p1 36 p2 48   p3 54}
    slow {z1 0.83 p1 30 p2 36.5 p3 46}
}
set plan_bandwidth {tt 22.6 slow 18.3}
set reference {wn 8.0 xi 0.45}

proc range_of {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc steps {low high step} {
    set values {}
    set count [expr {round(($high - $low) / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend values [expr {$low + $k * $step}]
    }
    return $values
}

# Targets of the binding rows and of the whole box
set binding {}
foreach wn [steps 6.0 10.0 0.05] {
    lappend binding [list $wn 0.45]
}
foreach xi [steps 0.4 0.7 0.005] {
    lappend binding [list 8.0 $xi]
}
set box {}
foreach wn [steps 6.0 10.0 0.1] {
    foreach xi [steps 0.4 0.7 0.01] {
        lappend box [list $wn $xi]
    }
}

# Solve every target for z2 and A at one corner
proc needs {poles targets model} {
    dict with poles {}
    set z2_values {}
    set A_values {}
    set offset [expr {$p2 - [dict get [dz::eq::inverse 8.0 0.45 $p1 $p2 $z1] z2]}]
    foreach target $targets {
        lassign $target wn xi
        if {$model eq "fixed"} {
            set result [dz::eq::inverse $wn $xi $p1 $p2 $z1]
        } else {
            set result [dz::eq::inverse_tracking $wn $xi $p1 $offset $z1]
        }
        lappend z2_values [dict get $result z2]
        lappend A_values [dict get $result A]
    }
    list [range_of $z2_values] [range_of $A_values]
}

puts "Example of Fig. 4 (p1 = 25, p2 = 30, z1 = 1, z2 = 3 GHz, A = 2), equations 3 and 4"
set example [dz::eq::natural 25 30 1 3 2]
puts [format "  %-10s %12s %12s %12s" "" recomputed caption difference]
foreach {name quoted unit} {wn 12.0 GHz xi 0.45 {}} {
    set value [dict get $example $name]
    set label [expr {$name eq "wn" ? "wn/2pi" : "xi"}]
    puts [format "  %-10s %12.4f %12.4f %+12.4f  (%+.1f%%) %s" $label $value $quoted \
        [expr {$value - $quoted}] [expr {100.0 * ($value - $quoted) / $quoted}] $unit]
}
puts ""

puts "Reference setting (wn/2pi = 8 GHz, xi = 0.45) and the model cascade with the reference VCSEL"
puts [format "  %-6s %6s %6s %6s %6s %8s %7s %10s %10s %10s %8s" \
    corner z1 p1 p2 p3 z2 A "p2 - z2" bw_ghz plan peak_db]
dict for {corner poles} $budget {
    dict with poles {}
    set setting [dz::eq::inverse 8.0 0.45 $p1 $p2 $z1]
    set params [dict merge $poles $setting]
    set figures [dz::eq::bandwidth [list dz::eq::cascade $params [dz::eq::reference_vcsel]]]
    puts [format "  %-6s %6.2f %6.1f %6.1f %6.1f %8.3f %7.3f %10.2f %10.2f %10.1f %8.3f" \
        $corner $z1 $p1 $p2 $p3 [dict get $setting z2] [dict get $setting A] \
        [expr {$p2 - [dict get $setting z2]}] [dict get $figures bw_ghz] \
        [dict get $plan_bandwidth $corner] [dict get $figures peaking_db]]
}
puts ""

puts "z2 (GHz) and A needed, with p2 fixed and with p2 = z2 + (p2 - z2 at the reference setting)"
puts [format "  %-14s %-8s %-6s %16s %16s" targets model corner "z2 range" "A range"]
foreach {label targets} [list "binding rows" $binding "whole box" $box] {
    foreach model {fixed tracking} {
        set all_z2 {}
        set all_A {}
        dict for {corner poles} $budget {
            lassign [needs $poles $targets $model] z2_range A_range
            lappend all_z2 {*}$z2_range
            lappend all_A {*}$A_range
            puts [format "  %-14s %-8s %-6s %7.2f to %5.2f %7.3f to %5.3f" \
                $label $model $corner {*}$z2_range {*}$A_range]
        }
        puts [format "  %-14s %-8s %-6s %7.2f to %5.2f %7.3f to %5.3f" \
            $label $model both {*}[range_of $all_z2] {*}[range_of $all_A]]
    }
}
puts ""
puts "Plan: binding rows z2 3.6 to 9.1 GHz, A 0.14 to 0.58; whole box z2 3.0 to 11.2 GHz, A 0.10 to 0.71."
puts "Plan: Z\[4:0\] spans 2.7 to 12.5 GHz, ITUNE spans A = 0.08 to 0.80."
