# Output noise by device group

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Set the groups in the order they print
set group_names {input load source pair mirror tail rz rf bias antenna rest}

# Set the core's rules
#
# A MOS joins the first group whose rule its nets meet, a gate or a channel terminal on a net.
# Take drain and source alike, because an extraction may write them either way round.
# A resistor joins the group of a MOS whose channel it feeds, so each stage's degeneration
# counts with its devices.
set core_rules {
    input  {gate in}
    load   {gate x channel x}
    source {channel p1}
    pair   {gate x channel t}
    pair   {gate vref channel t}
    tail   {gate vbt}
    mirror {gate da}
    rf     {gate vbp channel in}
}

# Name the core and the antenna as the deck instantiates them
set core_path xamplifier.xcore
set bias_path xamplifier.xbias
set antenna_name antenna

# Allow 0.1 % between the summed generators and the total, because both are printed to ten digits.
set sum_tolerance 1e-3

# Report progress
proc progress {message} {
    puts stderr "noise_groups: $message"
}

# Add a generator's power to its device
proc add_power {dictionary device value} {
    upvar 1 $dictionary devices
    if {![dict exists $devices $device]} {
        dict set devices $device 0.0
    }
    dict set devices $device [expr {[dict get $devices $device] + $value * $value}]
}

# Read the generators
#
# Returns a dict of total, band and devices (path to output noise power in V^2 over the band).
# Each device's total is kept and its components (.id, .1overf, _thermal ...) are dropped.
proc read_generators {path} {
    set text [tone::read_text $path]
    set total {}
    set band {}
    set devices [dict create]
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name field]} {
            error "$path: line $line_number: \"$line\" is not \"name = value\""
        }
        set value [lindex [tone::row $path $line_number $field 1] 0]
        set name [string tolower $name]

        # Sort the line by its name
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {$name eq "noise_band_hz"} {
            set band $value
        } elseif {[regexp {^onoise_total\.m\.(.+)\.m[a-z0-9_]+$} $name -> device]} {
            add_power devices $device $value
        } elseif {[regexp {^onoise_total_r\.(.+)\.x0\.r(body|head)$} $name -> device]} {
            add_power devices $device $value
        } elseif {[regexp {^onoise_total_(r[a-z0-9_]+)$} $name -> device] &&
                  ![regexp {_(thermal|1overf)$} $device]} {
            add_power devices $device $value
        } elseif {[regexp {^onoise_total\.m\..+\.m[a-z0-9_]+\.[a-z0-9]+$} $name] ||
                  [regexp {^onoise_total_r.*_(thermal|1overf)$} $name] ||
                  [regexp {^inoise_total} $name] || $name eq "vout_avg_nv"} {
            continue
        } else {
            error "$path: line $line_number: generator \"$name\" is of no known kind"
        }
    }

    # Check the totals
    if {$total eq ""} {
        error "$path: no onoise_total"
    }
    if {$band eq "" || $band <= 0} {
        error "$path: no positive noise_band_hz"
    }
    if {[dict size $devices] == 0} {
        error "$path: no generators"
    }
    return [dict create total $total band $band devices $devices]
}

# Read the core's devices from the netlist
#
# Returns a dict of instance name to kind (mos, resistor or other) and its nets in lower case.
proc read_core {path} {
    set text [tone::read_text $path]

    # Join continuation lines
    regsub -all {\n\+} $text " " text
    set inside 0
    set devices [dict create]
    foreach line [split [string tolower $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "molrodamp_core"}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} {
            continue
        }

        # Find the model, the first word after the nets that names a kit device
        set model_index [lsearch -glob $words sky130_fd_pr__*]
        if {$model_index < 0} {
            error "$path: core instance [lindex $words 0] names no kit device"
        }
        set model [lindex $words $model_index]
        set nets [lrange $words 1 [expr {$model_index - 1}]]
        if {[string match *fet* $model] && [llength $nets] == 4} {
            set kind mos
        } elseif {[string match *res_* $model] && [llength $nets] == 3} {
            set kind resistor
        } else {
            set kind other
        }
        dict set devices [lindex $words 0] [dict create kind $kind nets $nets]
    }
    if {[dict size $devices] == 0} {
        error "$path: no molrodamp_core subcircuit"
    }
    return $devices
}

# Test one MOS against a rule
proc rule_holds {nets rule} {
    lassign $nets drain gate source body
    foreach {terminal net} $rule {
        switch -- $terminal {
            gate {set ok [expr {$gate eq $net}]}
            channel {set ok [expr {$net in [list $drain $source]}]}
            default {error "unknown terminal $terminal in rule \"$rule\""}
        }
        if {!$ok} {
            return 0
        }
    }
    return 1
}

# Put every core device in its group
proc classify_core {devices} {
    global core_rules
    set groups [dict create]
    set channel_groups [dict create]

    # Place the MOS devices by their nets
    dict for {name device} $devices {
        if {[dict get $device kind] ne "mos"} {
            continue
        }
        set group rest
        foreach {candidate rule} $core_rules {
            if {[rule_holds [dict get $device nets] $rule]} {
                set group $candidate
                break
            }
        }
        dict set groups $name $group

        # Note the group's channel nets, and drop a net that two groups share
        if {$group eq "rest"} {
            continue
        }
        foreach net [lmap index {0 2} {lindex [dict get $device nets] $index}] {
            if {$net in {vdd vss}} {
                continue
            }
            if {[dict exists $channel_groups $net] && [dict get $channel_groups $net] ne $group} {
                dict set channel_groups $net shared
            } else {
                dict set channel_groups $net $group
            }
        }
    }
    dict for {net group} $channel_groups {
        if {$group eq "shared"} {
            dict unset channel_groups $net
        }
    }

    # Find Rf as the chain of resistors from FB, which ends at IN
    set chain [dict create]
    set frontier {fb}
    while {[llength $frontier] > 0} {
        set frontier [lassign $frontier net]
        dict for {name device} $devices {
            lassign [dict get $device nets] first second
            if {[dict get $device kind] ne "resistor" || [dict exists $chain $name]} {
                continue
            }
            if {$first eq $net || $second eq $net} {
                dict set chain $name 1
                set other [expr {$first eq $net ? $second : $first}]
                if {$other ne "in"} {
                    lappend frontier $other
                }
            }
        }
    }

    # Place the resistors
    dict for {name device} $devices {
        if {[dict get $device kind] ne "resistor"} {
            continue
        }
        lassign [dict get $device nets] first second
        if {[lsort [list $first $second]] eq {aout out}} {
            set group rz
        } elseif {[dict exists $chain $name]} {
            set group rf
        } elseif {[dict exists $channel_groups $first]} {
            set group [dict get $channel_groups $first]
        } elseif {[dict exists $channel_groups $second]} {
            set group [dict get $channel_groups $second]
        } else {
            set group rest
        }
        dict set groups $name $group
    }
    return $groups
}

proc main {arguments} {
    global group_names core_path bias_path antenna_name sum_tolerance

    # Find the inputs
    if {[llength $arguments] == 2} {
        lassign $arguments generators_path netlist_path
    } elseif {[llength $arguments] == 0} {
        set generators_path [tone::waveform_path {} noise_generators.txt {noise_groups.tcl ?generators netlist?}]
        set netlist_path [file join [file dirname $generators_path] cells.spice]
    } else {
        error "usage: noise_groups.tcl ?generators netlist?"
    }
    progress "reading $generators_path and $netlist_path"
    set generators [read_generators $generators_path]
    set core [classify_core [read_core $netlist_path]]

    # Sum each group's power
    set power [dict create]
    foreach group $group_names {
        dict set power $group 0.0
    }
    set sum 0.0
    dict for {device value} [dict get $generators devices] {
        if {$device eq "r$antenna_name"} {
            set group antenna
        } elseif {[string match $bias_path.* $device]} {
            set group bias
        } elseif {[string match $core_path.* $device]} {
            set name [string range $device [string length $core_path.] end]
            if {[string first . $name] >= 0 || ![dict exists $core $name]} {
                error "core generator $device is not an instance of molrodamp_core in $netlist_path"
            }
            set group [dict get $core $name]
        } else {
            set group rest
        }
        dict set power $group [expr {[dict get $power $group] + $value}]
        set sum [expr {$sum + $value}]
    }

    # Check that the generators make up the total
    set total [dict get $generators total]
    if {$total <= 0 || abs($sum - $total * $total) > $sum_tolerance * $total * $total} {
        error [format "generators sum to %g V rms, but onoise_total is %g V rms" [expr {sqrt($sum)}] $total]
    }
    progress "[dict size [dict get $generators devices]] generators in [llength $group_names] groups"

    # Print each group as a density averaged over the band
    set band [dict get $generators band]
    foreach group $group_names {
        puts [format "noise_%s_nv = %.3f" $group [expr {sqrt([dict get $power $group] / $band) * 1e9}]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "noise_groups: $message"
    exit 1
}
