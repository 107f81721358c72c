# Routed block timing and power in OpenSTA

proc step {text} {
    puts "timing: $text"
}

foreach variable {AHV_ODB AHV_SETTINGS} {
    if {![info exists ::env($variable)] || ![file isfile $::env($variable)]} {
        error "timing: $variable names no file; run the timing through make block-compare"
    }
}
# The settings file gives the corner, its Liberty, the input transition, the output load, the SPEF and the
# reports to write, all from python -m ahv.block.bench, which drives ngspice with the same numbers.
source $::env(AHV_SETTINGS)
set rules $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
if {![file isfile $rules]} {
    error "timing: no RC rules $rules"
}

# Design
step "reading $liberty and $::env(AHV_ODB)"
read_liberty $liberty
read_db $::env(AHV_ODB)

# Parasitics
# The sky130hd rules serve because the block is routed on the kit's own metal stack from its technology LEF.
step "extracting parasitics with $rules"
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rules
write_spef $spef
read_spef $spef

# Constraints
# A virtual clock makes every path from an input to an output a constrained one, at zero input and output delay.
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $input_transition [all_inputs]
set_load $load [all_outputs]

# Paths of each output
# The slowest path to an output may need side states that no single input change gives, so up to
# this many of the slowest paths are written, slowest first, and the bench takes the first it can excite.
set max_paths 40
proc write_path {channel kind output} {
    set count [expr {$kind eq "max" ? $::max_paths : 1}]
    set ends [find_timing_paths -path_delay $kind -to [get_ports $output] -group_path_count $count \
                  -endpoint_path_count $count]
    if {[llength $ends] == 0} {
        puts $channel "none $kind $output"
        return
    }
    foreach end $ends {
        write_one $channel $kind $output $end
    }
}

proc write_one {channel kind output end} {
    set points {}
    foreach point [get_property $end points] {
        set edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
        lappend points [format "pin %s %s %.6f" [get_full_name [$point pin]] $edge [expr {[$point arrival] * 1e9}]]
    }
    puts $channel [format "path %s %s %.6f" $kind $output [expr {[$end data_arrival_time] * 1e9}]]
    foreach point $points {
        puts $channel $point
    }
    puts $channel "end"
}

step "writing $paths"
set channel [open $paths w]
puts $channel "corner $corner"
puts $channel "openroad [ord::openroad_version]"
puts $channel "input_transition_ns $input_transition"
puts $channel "load_pf $load"
set outputs {}
foreach port [all_outputs] {
    lappend outputs [get_full_name $port]
}
foreach port [lsort $outputs] {
    write_path $channel max $port
    write_path $channel min $port
}
close $channel
step "done"
