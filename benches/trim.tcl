# ----------------------------------------------------------------------------
# trim.tcl  production trim of one part, then its trimmed bias
# ----------------------------------------------------------------------------
# The code search runs in each power setting at 3.0 V, 25 C and a core rail
# of 1.80 V; the final readings keep the codes and the mismatch draw in the
# same ngspice process and apply the corner's core rail, battery and
# temperature.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root trim trim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VBAT SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner [dict create vdd $env(SIGNOFF_VDD) vbat $env(SIGNOFF_VBAT) temp $env(SIGNOFF_TEMP)]
set middle 8

# printed names by setting
set figures {
    high {code trim_code      trimmed iq_trimmed_ma      untrimmed iq_untrimmed_ma}
    low  {code trim_code_low  trimmed iq_trimmed_low_ma  untrimmed iq_untrimmed_low_ma}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Source names follow the ngspice instrument: vdd, vbat, vt3 to vt0, vhigh,
# vpd, and vsense carrying the whole battery current.

set deck [file join $folder trim.sp]
set stream [open $deck w]
puts $stream "kelstack trim bench"
puts $stream ".include $env(SIGNOFF_HEADER)"
puts $stream ".include $env(SIGNOFF_NETLIST)"
puts $stream ".include [file join $root spice kelstack_core.spice]"
puts $stream ".include [file join $root spice pa_offcore.spice]"
puts $stream {
* supplies
vbat   battery      0          3.0
rbat   battery      bat_sense  0.1
vsense bat_sense    vbat       0
vdd    core_rail    0          1.8
rdd    core_rail    vdd_pin    0.1

* reference, power-down, code and setting
biref  vdd_pin      iref       i = 10u * (1 - exp(-(v(vdd_pin) - v(iref)) / 0.05))
riref  vdd_pin      iref       10meg
vpd    pd_source    0          pulse(1.8 0 100n 10n 10n 1 2)
rpd    pd_source    pd         1k
vt3    t3_source    0          0
vt2    t2_source    0          0
vt1    t1_source    0          0
vt0    t0_source    0          0
rt3    t3_source    trim3      1k
rt2    t2_source    trim2      1k
rt1    t1_source    trim1      1k
rt0    t0_source    trim0      1k
vhigh  high_source  0          1.8
rhigh  high_source  high       1k

* amplifier, load and idle input
xcore  rf_in rf_drain vbat vdd_pin 0 iref pd trim3 trim2 trim1 trim0 high kelstack_core
xoff   rf_drain vbat rf_out pa_offcore
rload  rf_out 0 50
rrf    rf_in  0 50
.save i(vsense)
.end}
close $stream

# ----------------------------------------------------------------------------
# Search and final readings
# ----------------------------------------------------------------------------

set previous [pwd]
cd $folder
# A 40 ns step reads the same currents to four digits as 10 ns at ss_cold
# and takes a fifth less time.
set instrument [trim::ngspice::open $deck -sense i(vsense) -step 40n]
cd $previous

set status 0
try {
    # searches
    set codes [dict create]
    foreach setting [dict keys $figures] {
        try {
            set result [trim::search $instrument $setting]
            foreach {code reading} [dict get $result table] {
                puts [format "%-4s code %2d: %.4f mA" $setting $code [expr {$reading * 1e3}]]
            }
            set code [dict get $result code]
            puts "[dict get $figures $setting code] = $code"
            if {$code == 0 || $code == 15} {
                puts "$setting trim code at the end of its range"
            }
            dict set codes $setting $code
        } trap {TRIM INSTRUMENT} {message} {
            error $message
        } trap {TRIM} {message} {
            puts "trim rejected the part: $message"
        }
    }

    # final readings
    dict for {setting names} $figures {
        set trimmedName [dict get $names trimmed]
        try {
            if {![dict exists $codes $setting]} {
                puts "$trimmedName = rejected"
            } else {
                set trimmed [trim::final $instrument $setting [dict get $codes $setting] $corner]
                puts "$trimmedName = [format %.5f [expr {$trimmed * 1e3}]]"
            }
        } trap {TRIM INSTRUMENT} {message} {
            error $message
        } trap {TRIM} {message} {
            puts "trim rejected the part: $message"
            puts "$trimmedName = rejected"
        }
        set untrimmed [trim::final $instrument $setting $middle $corner]
        puts "[dict get $names untrimmed] = [format %.5f [expr {$untrimmed * 1e3}]]"
    }
} on error {message} {
    puts "trim bench: $message"
    set status 1
} finally {
    {*}$instrument close
}
exit $status
