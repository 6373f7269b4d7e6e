# ----------------------------------------------------------------------------
# corner_table.tcl  datasheet table of every row at every corner
# ----------------------------------------------------------------------------
# Reads spec/values.csv of a whole sign-off run and the [[spec]] rows of the
# configuration, and writes an reStructuredText table for the datasheet. The
# first file holds the locked rows; rows of the others are the project's.
# Run: tclsh tools/corner_table.tcl VALUES_CSV OUTPUT_RST TOML...

package require csv

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tools/corner_table.tcl VALUES_CSV OUTPUT_RST TOML..."
    exit 2
}
set values [lindex $argv 0]
set output [lindex $argv 1]
set configs [lrange $argv 2 end]
set corners {tt ss_hot ss_cold ff_cold ff_hot}

proc fail {message} {
    puts stderr "corner_table: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# ----------------------------------------------------------------------------
# Rows of the configuration
# ----------------------------------------------------------------------------
# Only the keys that the table shows are read: name, about, figure, min, max,
# unit, stretch and samples.

set order {}
set project {}
foreach config $configs {
    set row ""
    foreach line [split [slurp $config] "\n"] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            set row ""
            if {$line eq {[[spec]]}} {
                set row new
            }
            continue
        }
        if {$row eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {[string match {"*"} $value]} {
            set value [string range $value 1 end-1]
        }
        if {$key eq "name"} {
            set row $value
            lappend order $row
            set rows($row) [dict create about "" min "" max "" unit "" stretch 0 samples 0 figure ""]
            if {$config ne [lindex $configs 0]} {
                lappend project $row
            }
            continue
        }
        if {$row eq "new"} {
            fail "$config: a row's $key comes before its name"
        }
        switch -- $key {
            about - min - max - unit - figure { dict set rows($row) $key $value }
            stretch { dict set rows($row) stretch [expr {$value eq "true"}] }
            samples { dict set rows($row) samples $value }
        }
    }
}
if {![llength $order]} {
    fail "no \[\[spec\]\] rows in $configs"
}

# ----------------------------------------------------------------------------
# Figures by row and corner
# ----------------------------------------------------------------------------
# A row run at several conditions of one corner shows its worst: the least
# for a minimum, the greatest otherwise.

set stream [open $values r]
set header [::csv::split [gets $stream]]
if {$header ne {row where value unit netlist}} {
    fail "$values has the header '$header'"
}
while {[gets $stream line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign [::csv::split $line] row where value unit netlist
    if {![info exists rows($row)]} {
        fail "$values names a row '$row' that no configuration holds"
    }
    if {$value eq ""} {
        continue
    }
    if {![string is double -strict $value]} {
        fail "$values: row $row at '$where' has the value '$value'"
    }
    set corner [lindex $where 0]
    regsub {,$} $corner {} corner
    if {$corner ni $corners} {
        fail "$values: row $row at '$where' names no known corner"
    }
    set least [expr {[dict get $rows($row) min] ne "" && [dict get $rows($row) max] eq ""}]
    if {![info exists worst($row,$corner)]
            || ($least && $value < $worst($row,$corner))
            || (!$least && $value > $worst($row,$corner))} {
        set worst($row,$corner) $value
    }
}
close $stream

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc limit {row} {
    upvar rows rows
    set min [dict get $rows($row) min]
    set max [dict get $rows($row) max]
    set unit [dict get $rows($row) unit]
    set text {}
    if {$min ne ""} {
        lappend text ">= $min"
    }
    if {$max ne ""} {
        lappend text "<= $max"
    }
    if {![llength $text]} {
        return "report"
    }
    set text [join $text ", "]
    if {$unit ne ""} {
        append text " $unit"
    }
    if {[dict get $rows($row) stretch]} {
        append text " (stretch)"
    } elseif {$row in $::project} {
        append text " (project)"
    }
    return $text
}

proc figure {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    if {abs($value) >= 1} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

set lines {}
lappend lines ".. Generated by tools/corner_table.tcl from spec/values.csv of a whole"
lappend lines "   sign-off run of signoff/kelstack.toml; edit the generator, not this."
lappend lines ""
lappend lines ".. list-table::"
lappend lines "   :header-rows: 1"
lappend lines "   :widths: 34 16 10 10 10 10 10"
lappend lines ""
lappend lines "   * - Row"
lappend lines "     - Limit"
foreach corner $corners {
    lappend lines "     - $corner"
}
set shown 0
foreach row $order {
    if {[dict get $rows($row) samples] > 0} {
        continue
    }
    set cells {}
    set any 0
    foreach corner $corners {
        if {[info exists worst($row,$corner)]} {
            lappend cells [figure $worst($row,$corner)]
            set any 1
        } else {
            lappend cells ""
        }
    }
    if {!$any} {
        continue
    }
    lappend lines "   * - [dict get $rows($row) about] ($row)"
    lappend lines "     - [limit $row]"
    foreach cell $cells {
        lappend lines [string trimright "     - $cell"]
    }
    incr shown
}
if {$shown == 0} {
    fail "$values holds no figure of any row"
}

set stream [open $output w]
puts $stream [join $lines "\n"]
close $stream
puts "corner_table: $shown rows written to $output"
