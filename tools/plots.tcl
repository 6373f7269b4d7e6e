# ----------------------------------------------------------------------------
# plots.tcl  datasheet curves from a whole sign-off run
# ----------------------------------------------------------------------------
# Reads the run folders that `signoff run signoff/kelstack.toml` leaves in
# build/signoff/kelstack/spec and draws the datasheet's PNGs with gnuplot.
# Run: tclsh tools/plots.tcl SPEC_FOLDER OUTPUT_FOLDER

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/plots.tcl SPEC_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv spec output
set work [file join build plots]
file mkdir $work $output

set corners {tt ss_hot ss_cold ff_cold ff_hot}
set colours {tt "#000000" ss_hot "#c0392b" ss_cold "#2471a3" ff_cold "#1e8449" ff_hot "#b9770e"}
set credit "tools/plots.tcl from the sign-off run of signoff/kelstack.toml (stack, ladder and DAC extracted)"

proc fail {message} {
    puts stderr "plots: $message"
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

proc spill {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Rows of a numeric table under one header line, each of the given width
proc table_rows {path width least what} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $path]] "\n"] 1 end] {
        if {[llength $line] != $width || [catch {foreach value $line {expr {double($value)}}}]} {
            fail "$path has a garbled line: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        fail "$path has [llength $rows] $what"
    }
    return $rows
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

# ----------------------------------------------------------------------------
# Output power, gain and PAE against drive
# ----------------------------------------------------------------------------

set pattern {^drive\s+(\S+) dBm: pout\s+(\S+) dBm, PAE\s+(\S+) %, PDC\s+(\S+) mW}

# Drive, output, gain, PAE and DC power of one compression run folder
proc sweep {folder target} {
    set rows {}
    foreach line [split [slurp [file join $folder command.log]] "\n"] {
        if {[regexp $::pattern $line -> drive pout pae pdc]} {
            lappend rows [format "%8.3f %8.3f %8.3f %8.3f %8.3f" $drive $pout [expr {$pout - $drive}] $pae $pdc]
        }
    }
    if {[llength $rows] != 8} {
        fail "$folder has [llength $rows] drive levels, not 8"
    }
    spill $target "[join $rows \n]\n"
}

foreach corner $corners {
    sweep [file join $spec compression ${corner}_vbat_3.0] [file join $work compression_$corner.dat]
}
sweep [file join $spec compression tt_high_0_vbat_3.0] [file join $work compression_tt_low.dat]

set lines {}
foreach column {2 3 4} {
    set curves {}
    foreach corner $corners {
        lappend curves "'$work/compression_$corner.dat' using 1:$column with linespoints\
            lc rgb '[dict get $colours $corner]' pt 7 ps 0.5 title '$corner'"
    }
    lappend lines "plot [join $curves {, }]"
}
lassign $lines pout gain pae
set settings "plot '$work/compression_tt.dat' using 2:4 with linespoints lc rgb '#000000' pt 7 ps 0.5\
    title 'high', '$work/compression_tt_low.dat' using 2:4 with linespoints lc rgb '#7d3c98' pt 5 ps 0.5\
    title 'low'"
gnuplot "
set terminal pngcairo size 1280,330 font 'sans,9' noenhanced
set output '[file join $output plot_compression.png]'
set multiplot layout 1,4 title \"Compression sweep at 3.0 V, every corner, high setting; both settings at tt (extracted)\\n$credit\"
set grid
set xlabel 'Input power (dBm)'
set key bottom right
set ylabel 'Output power (dBm)'
$pout
set ylabel 'Gain (dB)'
set key top right
$gain
set ylabel 'PAE (%)'
set key top left
$pae
set xlabel 'Output power (dBm)'
set title 'tt, both settings'
$settings
unset multiplot
"

# ----------------------------------------------------------------------------
# Drain waveforms at saturation
# ----------------------------------------------------------------------------
# The last two carrier cycles of the saturation run, at tt 3.0 V and at the
# stress corner ff_cold 3.6 V.

proc drains {path target} {
    set text [slurp $path]
    set lines [split [string trim $text] "\n"]
    set header [lindex $lines 0]
    set wanted {v(xcore.xloops.d1) v(xcore.xloops.d2) v(xcore.xloops.d3) v(rf_drain)}
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no column $name"
        }
        lappend columns $index
    }
    set stop [lindex [lindex $lines end] 0]
    set start [expr {$stop - 2.0 / 2.44e9}]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        if {$time < $start} {
            continue
        }
        set row [format "%8.2f" [expr {($time - $start) * 1e12}]]
        foreach index $columns {
            append row [format " %8.4f" [lindex $line $index]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 50} {
        fail "$path has only [llength $rows] points in its last two cycles"
    }
    spill $target "[join $rows \n]\n"
}

drains [file join $spec compression tt_vbat_3.0 saturation.txt] [file join $work drains_tt.dat]
drains [file join $spec compression ff_cold_vbat_3.6 saturation.txt] [file join $work drains_ff_cold.dat]

set panels {}
foreach {name label} {tt "tt, 3.0 V" ff_cold "ff_cold, 3.6 V"} {
    set file [file join $work drains_$name.dat]
    lappend panels "set title '$label'
plot '$file' using 1:2 with lines lw 1.5 title 'd1', '$file' using 1:3 with lines lw 1.5 title 'd2',\
 '$file' using 1:4 with lines lw 1.5 title 'd3', '$file' using 1:5 with lines lw 1.5 title 'rf_drain'"
}
gnuplot "
set terminal pngcairo size 820,330 font 'sans,9' noenhanced
set output '[file join $output plot_drains.png]'
set multiplot layout 1,2 title \"Stack drains at saturation, last two cycles (extracted)\\n$credit\"
set grid
set xlabel 'Time (ps)'
set ylabel 'Voltage (V)'
set key top right
[join $panels \n]
unset multiplot
"

# ----------------------------------------------------------------------------
# Quiescent current over corners, battery and samples
# ----------------------------------------------------------------------------

set trimmed {}
set untrimmed {}
set ticks {}
set position 0
foreach corner $corners {
    foreach vbat {2.4 3.0 3.6} {
        incr position
        lappend ticks "'$corner $vbat' $position"
        set found 0
        foreach folder [glob -nocomplain -directory [file join $spec trim] ${corner}_vbat_${vbat}_sample_*] {
            set text [slurp [file join $folder command.log]]
            if {![regexp -line {^iq_trimmed_ma = (\S+)} $text -> low]
                    || ![regexp -line {^iq_untrimmed_ma = (\S+)} $text -> high]} {
                fail "$folder has no trimmed and untrimmed current"
            }
            regexp {sample_(\d+)$} $folder -> sample
            set offset [expr {($sample - 6.5) * 0.025}]
            lappend trimmed [format "%6.3f %8.4f" [expr {$position + $offset}] $low]
            lappend untrimmed [format "%6.3f %8.4f" [expr {$position + $offset}] $high]
            incr found
        }
        if {$found == 0} {
            fail "no trim samples at $corner, $vbat V"
        }
    }
}
spill [file join $work iq_trimmed.dat] "[join $trimmed \n]\n"
spill [file join $work iq_untrimmed.dat] "[join $untrimmed \n]\n"
gnuplot "
set terminal pngcairo size 900,360 font 'sans,9' noenhanced
set output '[file join $output plot_iq.png]'
set title \"Quiescent battery current, trimmed at 3.0 V and 25 C, 12 samples each (extracted DAC)\\n$credit\"
set grid ytics
set ylabel 'Iq (mA)'
set xtics ([join $ticks {, }]) rotate by 45 right
set xrange \[0.5:[expr {$position + 0.5}]\]
set key bottom left
plot '[file join $work iq_untrimmed.dat]' using 1:2 with points pt 6 ps 0.6 lc rgb '#999999' title 'code 8 (untrimmed)',\
 '[file join $work iq_trimmed.dat]' using 1:2 with points pt 7 ps 0.6 lc rgb '#c0392b' title 'trimmed',\
 1.84 with lines dt 2 lc rgb '#000000' title 'limits', 2.16 with lines dt 2 lc rgb '#000000' notitle
"

# ----------------------------------------------------------------------------
# Envelope model against the transistors
# ----------------------------------------------------------------------------

set rows [table_rows [file join $spec model tt_vbat_3.0 am_curves.txt] 5 8 "drive levels"]
spill [file join $work am_curves.dat] "[join $rows \n]\n"
set file [file join $work am_curves.dat]
gnuplot "
set terminal pngcairo size 820,330 font 'sans,9' noenhanced
set output '[file join $output plot_model.png]'
set multiplot layout 1,2 title \"Envelope model against the transistors, tt, 3.0 V, code 8\\n$credit\"
set grid
set xlabel 'Input power (dBm)'
set key bottom right
set ylabel 'Output power (dBm)'
plot '$file' using 1:2 with points pt 7 ps 0.8 title 'transistors', '$file' using 1:4 with lines lw 1.5 title 'model'
set ylabel 'Output phase (deg)'
set key top left
plot '$file' using 1:3 with points pt 7 ps 0.8 title 'transistors', '$file' using 1:5 with lines lw 1.5 title 'model'
unset multiplot
"

# ----------------------------------------------------------------------------
# Equaliser and Miller loops at tt
# ----------------------------------------------------------------------------

set loops {}
foreach name {equaliser_bode miller_bode} {
    set rows [table_rows [file join $spec equaliser_loop tt $name.txt] 3 100 frequencies]
    spill [file join $work $name.dat] "[join $rows \n]\n"
    lappend loops [file join $work $name.dat]
}
lassign $loops equaliser miller
gnuplot "
set terminal pngcairo size 820,330 font 'sans,9' noenhanced
set output '[file join $output plot_loop.png]'
set multiplot layout 1,2 title \"Return ratios at tt, 3.0 V: equaliser loop and the replica's Miller loop\\n$credit\"
set grid
set logscale x
set format x '1e%L'
set xlabel 'Frequency (Hz)'
set key bottom left Left reverse
set ylabel 'Gain (dB)'
plot '$equaliser' using 1:2 with lines lw 1.5 title 'equaliser, OTA output', '$miller' using 1:2 with lines lw 1.5 title 'Miller, replica gate', 0 with lines dt 2 lc rgb '#000000' notitle
set ylabel 'Phase (deg)'
set key bottom left Left reverse
plot '$equaliser' using 1:3 with lines lw 1.5 title 'equaliser, OTA output', '$miller' using 1:3 with lines lw 1.5 title 'Miller, replica gate', -180 with lines dt 2 lc rgb '#000000' notitle
unset multiplot
"

puts "plots: plot_compression.png plot_drains.png plot_iq.png plot_model.png plot_loop.png written to $output"
