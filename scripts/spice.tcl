# ngspice run library

namespace eval spice {}

# Write a run folder's ngspice settings
#
# ngspice reads .spiceinit from the folder it starts in. Bin each MOS by finger
# width as signoff's own runs do, because the kit's cards then match.
proc spice::settings {folder {osdi {}}} {
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa"]
    if {$osdi ne ""} {
        lappend lines "osdi '$osdi'"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Run one deck in its folder
#
# Fails on a non-zero exit, on any error line in the log, and on a missing
# output file. Returns the log's path.
proc spice::run {folder deck {outputs {}}} {
    set log [file join $folder [file rootname $deck].log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$deck: ngspice failed ($message), see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {error|fatal|singular|failed|no such} $line]} {
            error "$deck: \"[string trim $line]\" in $log"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "$deck: $output was not written, see $log"
        }
    }
    return $log
}
