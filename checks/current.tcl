# DC current density of the drawn conductors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here common.tcl]
set check::program current

namespace eval current {
    # LEF names of Magic's layers
    variable lef_names {
        metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5 metal6 TopMetal1
        via1 Via1 via2 Via2 via3 Via3 via4 Via4 via5 TopVia1
    }
}

proc current::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc current::is_via {layer} {
    regexp {^via[1-5]$} $layer
}

# Layers of a tech LEF: name -> dict of type and, where given, density (mA/um
# for a routing layer, mA a cut for a cut layer). Blocks other than LAYER
# (UNITS, VIA, VIARULE, SITE, MACRO) are passed over to their END.
proc current::lef_layers {text} {
    set layers [dict create]
    set layer ""
    set block ""
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} continue

        # Pass over a block that holds no layer
        if {$block ne ""} {
            if {[regexp {^END\s+(\S+)$} $line -> name] && $name eq $block} {
                set block ""
            }
            continue
        }

        # Open a layer, or another block, or read a statement
        if {$layer eq ""} {
            if {[regexp {^LAYER\s+(\S+)$} $line -> name]} {
                if {[dict exists $layers $name]} {
                    check::stop "the LEF lists layer $name twice (line $number)"
                }
                set layer $name
                dict set layers $name [dict create]
            } elseif {[regexp {^END\s+LIBRARY$} $line]} {
                break
            } elseif {[string index $line end] ne ";"} {
                set words [regexp -all -inline {\S+} $line]
                set block [lindex $words [expr {[llength $words] > 1}]]
            }
            continue
        }

        # Close the layer, which must end before anything else begins
        if {[regexp {^END\s+(\S+)$} $line -> name]} {
            if {$name ne $layer} {
                check::stop "layer $layer of the LEF has no END (line $number reads '$line')"
            }
            set layer ""
            continue
        }
        if {[regexp {^LAYER\s+(\S+)$} $line -> name]} {
            check::stop "layer $layer of the LEF has no END before layer $name (line $number)"
        }

        # Read its type and density
        if {[regexp {^TYPE\y} $line]} {
            if {![regexp {^TYPE\s+(\S+)\s*;$} $line -> type]} {
                check::stop "line $number of layer $layer in the LEF is garbled: '$line'"
            }
            dict set layers $layer type $type
        } elseif {[regexp {^DCCURRENTDENSITY\y} $line]} {
            if {![regexp {^DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;$} $line -> value] ||
                ![current::is_number $value] || $value <= 0} {
                check::stop "line $number of layer $layer in the LEF is garbled: '$line'"
            }
            if {[dict exists $layers $layer density]} {
                check::stop "layer $layer of the LEF gives DCCURRENTDENSITY twice (line $number)"
            }
            dict set layers $layer density [expr {double($value)}]
        }
    }
    if {$layer ne ""} {
        check::stop "layer $layer of the LEF has no END"
    }
    if {$block ne ""} {
        check::stop "block $block of the LEF has no END"
    }
    return $layers
}

# Density of one of Magic's layers: mA/um of a wire, mA a cut of a via
proc current::density {layers layer} {
    variable lef_names
    if {![dict exists $lef_names $layer]} {
        check::stop "layer $layer has no LEF name"
    }
    set name [dict get $lef_names $layer]
    if {![dict exists $layers $name]} {
        check::stop "the LEF does not list layer $name ($layer)"
    }
    set type [expr {[current::is_via $layer] ? "CUT" : "ROUTING"}]
    if {![dict exists $layers $name type] || [dict get $layers $name type] ne $type} {
        check::stop "layer $name of the LEF is not of TYPE $type"
    }
    if {![dict exists $layers $name density]} {
        check::stop "layer $name of the LEF gives no DCCURRENTDENSITY"
    }
    dict get $layers $name density
}

# Lines of a table or plan that hold data, each as its number, its text and its fields
proc current::data_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend result $number $line [regexp -all -inline {\S+} $line]
    }
    return $result
}

# Branch currents in mA: cell -> net -> current. Rows are "cell net current_ma corner".
proc current::read_table {text} {
    set table [dict create]
    foreach {number line fields} [current::data_lines $text] {
        if {[llength $fields] != 4} {
            check::stop "line $number of the table is not 'cell net current_ma corner': '$line'"
        }
        lassign $fields cell net value
        if {![current::is_number $value] || $value < 0} {
            check::stop "line $number of the table gives $cell $net the current '$value', which is not a current in mA"
        }
        if {[dict exists $table $cell $net]} {
            check::stop "the table gives $cell $net twice (line $number)"
        }
        dict set table $cell $net [expr {double($value)}]
    }
    return $table
}

# Conductors of a plan, each {layer x1 y1 x2 y2 net divisor axis}
proc current::read_plan {text cell} {
    variable lef_names
    set conductors {}
    foreach {number line fields} [current::data_lines $text] {
        set garbled "line $number of the plan of $cell is not 'layer x1 y1 x2 y2 net divisor axis': '$line'"
        if {[llength $fields] != 8} {
            check::stop $garbled
        }
        lassign $fields layer x1 y1 x2 y2 net divisor axis
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![current::is_number $value]} {
                check::stop $garbled
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            check::stop "line $number of the plan of $cell is a box without area: '$line'"
        }
        if {![regexp {^[0-9]+$} $divisor] || [scan $divisor %d] < 1} {
            check::stop "line $number of the plan of $cell has the divisor '$divisor', not a whole number of at least 1"
        }
        if {![dict exists $lef_names $layer]} {
            check::stop "line $number of the plan of $cell names layer $layer, which has no LEF name"
        }
        if {[current::is_via $layer] ? $axis ne "-" : $axis ni {x y}} {
            check::stop "line $number of the plan of $cell gives $layer the axis '$axis'"
        }
        lappend conductors [list $layer $x1 $y1 $x2 $y2 $net [scan $divisor %d] $axis]
    }
    if {![llength $conductors]} {
        check::stop "the plan of $cell holds no conductor"
    }
    return $conductors
}

# Current and limit of one conductor, in mA
proc current::load {conductor currents layers rules cell} {
    lassign $conductor layer x1 y1 x2 y2 net divisor axis
    if {![dict exists $currents $net]} {
        check::stop "the table gives no current for net $net of $cell"
    }
    set current [expr {[dict get $currents $net] / $divisor}]
    set density [current::density $layers $layer]
    if {[current::is_via $layer]} {
        set cuts [check::cuts [dict get $rules $layer] $x1 $y1 $x2 $y2]
        if {$cuts < 1} {
            check::stop "the $layer box $x1 $y1 $x2 $y2 of $cell holds no cut"
        }
        set limit [expr {$density * $cuts}]
    } else {
        set width [expr {$axis eq "x" ? $y2 - $y1 : $x2 - $x1}]
        set limit [expr {$density * $width}]
    }
    list $current $limit
}

# Judge a cell's conductors: its least margin, where it lies, and a line for
# each conductor over its limit
proc current::judge {cell conductors currents layers rules} {
    set least ""
    set where ""
    set failures {}
    foreach conductor $conductors {
        lassign [current::load $conductor $currents $layers $rules $cell] current limit
        lassign $conductor layer x1 y1 x2 y2 net
        set place [format "%s box %s %s %s %s net %s: %.4f mA, limit %.4f mA" \
            $layer $x1 $y1 $x2 $y2 $net $current $limit]
        set margin [expr {100.0 * (1.0 - $current / $limit)}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set where $place
        }
        if {$current > $limit * (1 + 1e-9)} {
            lappend failures "FAIL $cell $place"
        }
    }
    dict create margin $least where $where failures $failures count [llength $conductors]
}

proc current::main {argv} {
    global env root
    set options [dict create -table [file join $root checks branch_currents.txt] -plans [file join $root build plan]]
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        dict set options -lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
        dict set options -cifout [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-cifout.tech]
    }
    while {[string match -* [lindex $argv 0]]} {
        set name [lindex $argv 0]
        if {$name ni {-table -lef -cifout -plans} || [llength $argv] < 2} {
            check::stop "usage: tclsh checks/current.tcl ?-table FILE? ?-lef FILE? ?-cifout FILE? ?-plans FOLDER? CELL..."
        }
        dict set options $name [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {![llength $argv]} {
        check::stop "no cell is named"
    }
    foreach name {-lef -cifout} {
        if {![dict exists $options $name]} {
            check::stop "PDK_ROOT is not set, and no $name file is named"
        }
    }

    # Read the inputs that every cell shares
    set layers [current::lef_layers [check::read_text [dict get $options -lef] "tech LEF"]]
    set rules [check::cut_rules [check::read_text [dict get $options -cifout] "GDS output rules"]]
    set table [current::read_table [check::read_text [dict get $options -table] "table of branch currents"]]
    puts "read the limits from [dict get $options -lef] and the currents from [dict get $options -table]"

    # Judge each cell, and go on to the next after a failure
    set failed {}
    foreach cell $argv {
        set path [file join [dict get $options -plans] $cell.plan]
        if {[catch {
            set conductors [current::read_plan [check::read_text $path "plan of $cell"] $cell]
            if {![dict exists $table $cell]} {
                check::stop "the table has no row for $cell"
            }
            current::judge $cell $conductors [dict get $table $cell] $layers $rules
        } result caught]} {
            if {[dict get $caught -errorcode] ne {CHECK INPUT}} {
                return -options $caught $result
            }
            regsub {^current: } $result "" result
            puts "FAIL $cell: $result"
            lappend failed $cell
            continue
        }
        foreach line [dict get $result failures] {
            puts $line
        }
        puts [format "%s: %d conductors, least margin %.2f%% on %s" \
            $cell [dict get $result count] [dict get $result margin] [dict get $result where]]
        if {[llength [dict get $result failures]]} {
            puts "FAIL $cell: [llength [dict get $result failures]] conductors carry more than their limit"
            lappend failed $cell
        }
    }
    if {[llength $failed]} {
        puts "check-current: FAIL on [join $failed ", "]"
        return 1
    }
    puts "check-current: pass on [join $argv ", "]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {current::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit $message
}
