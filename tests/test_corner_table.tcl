# Datasheet corner table tests

set table_corners {tt slow fast slow_cold fast_hot ff_hot_high ss_cold_low ff_hot_reslow ss_cold_reshigh}

# Write run folders as signoff leaves them
#
# Every figure is its corner's index plus an offset, so each cell shows where it came from.
proc write_runs {folder offset {skip {}}} {
    global table_corners
    set figures {
        ac run.log {gain_207 flat_174_db flat_240_db reject_100_db reject_470_db reject_900_db}
        test run.log {ratio}
        stab post.log {pm_antenna_deg pm_test_deg}
        func post.log {out_dc_v}
        mode post.log {ratio ready_margin_us}
        model run.log {gain_model err_db}
        oob post.log {oob_im2_db oob_im3_db}
        supply run.log {supply_out_207}
    }
    set index 0
    foreach corner $table_corners {
        incr index
        foreach {bench log names} $figures {
            file mkdir [file join $folder $bench $corner]
            set channel [open [file join $folder $bench $corner $log] a]
            puts $channel "Doing analysis at TEMP = 27.000000"
            foreach name $names {
                if {"$bench.$name" ni $skip} {
                    puts $channel [format "%-20s=  %.6e" $name [expr {$index + $offset}]]
                }
            }
            close $channel
        }
    }
}

# Write a datasheet with the generated part's markers
proc write_datasheet {path} {
    set channel [open $path w]
    puts $channel "Results\n-------\n\n.. corner tables begin\n\nold text\n\n.. corner tables end\n\nModel\n-----"
    close $channel
}

# Read a file whole
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Fill the tables from known runs
set schematic [file join $scratch table_schematic]
set extracted [file join $scratch table_extracted]
set datasheet [file join $scratch table_datasheet.rst]
write_runs $schematic 10.0
write_runs $extracted 0.5
write_datasheet $datasheet
set result [run_script corner_table.tcl [list $schematic $extracted $datasheet]]
set text [read_text $datasheet]
report [expr {[dict get $result status] == 0}] "corner table known runs, exit" "exit [dict get $result status], \"[dict get $result errors]\""
report [expr {[string first "old text" $text] < 0}] "corner table known runs, old part replaced" "old text gone"
report [expr {[string first "Model\n-----" $text] > 0}] "corner table known runs, text after the part kept" "Model heading kept"

# Check that slow_cold (fourth) shows 14.00 from the schematic and 4.50 extracted, in that order
set row [string first "   * - slow_cold\n     - 14.00\n     - 4.50\n     - 4.50\n     - +4.500\n     - 14.000\n     - 4.500\n" $text]
report [expr {$row > 0}] "corner table known runs, slow_cold row" "schematic, extracted and model cells in order"

# Check that the out-of-band table shows ss_cold_reshigh (ninth) from the extracted runs
set row [string first "   * - ss_cold_reshigh\n     - +9.50\n     - +9.50\n     - +9.50\n     - +9.5\n     - +9.5\n     - 9.500\n" $text]
report [expr {$row > 0}] "corner table known runs, out-of-band row" "ac, oob and supply cells in order"

# Reject a missing figure, a garbled number, a missing folder and missing markers
set partial [file join $scratch table_partial]
write_runs $partial 0.5 {mode.ready_margin_us}
write_datasheet $datasheet
expect_failure "corner table missing figure" corner_table.tcl [list $schematic $partial $datasheet] {no figure ready_margin_us}
report [expr {[string first "old text" [read_text $datasheet]] > 0}] "corner table missing figure, datasheet untouched" "old text kept"

set garbled [file join $scratch table_garbled]
write_runs $garbled 0.5
set channel [open [file join $garbled ac ss_cold_reshigh run.log] a]
puts $channel "gain_207 = 9.5e+0x"
close $channel
expect_failure "corner table garbled number" corner_table.tcl [list $schematic $garbled $datasheet] {not a number}

expect_failure "corner table missing folder" corner_table.tcl [list $schematic [file join $scratch absent] $datasheet] {no such run folder}
set bare [file join $scratch table_bare.rst]
set channel [open $bare w]
puts $channel "Results"
close $channel
expect_failure "corner table no markers" corner_table.tcl [list $schematic $extracted $bare] {no ".. corner tables begin"}
