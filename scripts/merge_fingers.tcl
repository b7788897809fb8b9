# Finger merge for the extracted core

# Join the fingers that Magic writes one device each into one device of nf fingers, because
# ngspice takes about fifteen times as long over the 1339 fingers of the core. The merged device
# keeps the finger width (w/nf), the length, the nets and the summed junctions, and every
# capacitor and resistor line is copied as it stands.

set number_pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$}
set scale_factors {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
set mos_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}

# Read one number of a parameter, with a SPICE scale suffix
proc number {path line_number name value} {
    global number_pattern scale_factors
    if {![regexp -nocase $number_pattern $value -> mantissa suffix] || abs([scan $mantissa %g]) > 1e300} {
        error "$path: line $line_number: $name=$value is not a finite number"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale_factors [string tolower $suffix]]
    }
    expr {[scan $mantissa %g] * $factor}
}

# Read one MOS line
#
# Returns a dict of name, drain, gate, source, body, model and the numbers w, l, ad, as, pd, ps.
proc read_mos {path line_number fields} {
    lassign $fields name drain gate source body model
    set device [dict create name $name drain $drain gate $gate source $source body $body model $model]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z]+)=(.*)$} $field -> key value]} {
            error "$path: line $line_number: \"$field\" is not a parameter"
        }
        if {$key ni {w l ad as pd ps}} {
            error "$path: line $line_number: parameter $key is not one that the merge knows"
        }
        dict set device $key [number $path $line_number $key $value]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $device $key]} {
            error "$path: line $line_number: $name has no $key"
        }
    }
    return $device
}

proc main {arguments} {
    global mos_models
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl EXTRACTED MERGED"
    }
    lassign $arguments path output

    # Read the netlist
    if {![file exists $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[llength [lsearch -all -regexp $lines {^\.subckt }]] != 1 || [llength [lsearch -all -regexp $lines {^\.ends}]] != 1} {
        error "$path: expected one .subckt and one .ends"
    }
    if {[lsearch -regexp $lines {^\+}] >= 0} {
        error "$path: continuation lines are not read"
    }

    # Group the fingers
    # Take source and drain as one unordered pair, because the generator alternates them.
    set groups [dict create]
    set order {}
    set kept {}
    set fingers 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {[Xx]*} [lindex $fields 0]] && [lindex $fields 5] in $mos_models} {
            set device [read_mos $path $line_number $fields]
            set ends [lsort [list [dict get $device drain] [dict get $device source]]]
            set key [list [dict get $device model] [dict get $device gate] [dict get $device body] \
                {*}$ends [dict get $device w] [dict get $device l]]
            if {![dict exists $groups $key]} {
                lappend order $key
                lappend kept [list group $key]
            }
            dict lappend groups $key $device
            incr fingers
        } else {
            lappend kept [list line $line]
        }
    }
    if {$fingers == 0} {
        error "$path: no MOS device found"
    }

    # Write every group as one device
    set channel [open $output w]
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line"} {
            puts $channel $value
            continue
        }
        set devices [dict get $groups $value]
        set first [lindex $devices 0]
        set drain [dict get $first drain]
        set source [dict get $first source]
        set areas [dict create $drain 0.0 $source 0.0]
        set perimeters [dict create $drain 0.0 $source 0.0]

        # Sum each junction onto its net
        foreach device $devices {
            dict set areas [dict get $device drain] [expr {[dict get $areas [dict get $device drain]] + [dict get $device ad]}]
            dict set areas [dict get $device source] [expr {[dict get $areas [dict get $device source]] + [dict get $device as]}]
            dict set perimeters [dict get $device drain] [expr {[dict get $perimeters [dict get $device drain]] + [dict get $device pd]}]
            dict set perimeters [dict get $device source] [expr {[dict get $perimeters [dict get $device source]] + [dict get $device ps]}]
        }
        set count [llength $devices]
        if {$drain eq $source} {
            set ad [expr {[dict get $areas $drain] / 2.0}]
            set as $ad
            set pd [expr {[dict get $perimeters $drain] / 2.0}]
            set ps $pd
        } else {
            set ad [dict get $areas $drain]
            set as [dict get $areas $source]
            set pd [dict get $perimeters $drain]
            set ps [dict get $perimeters $source]
        }
        puts $channel [format "%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $first name] $drain [dict get $first gate] $source [dict get $first body] \
            [dict get $first model] [expr {$count * [dict get $first w]}] [dict get $first l] $count $ad $as $pd $ps]
    }
    close $channel
    puts "merge_fingers: $fingers fingers in [llength $order] devices, written to $output"
}

if {[catch {main $argv} message]} {
    puts stderr "merge_fingers: $message"
    exit 1
}
