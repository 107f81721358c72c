# Routed block power in OpenSTA

proc step {text} {
    puts "power: $text"
}

foreach variable {AHV_ODB AHV_SETTINGS} {
    if {![info exists ::env($variable)] || ![file isfile $::env($variable)]} {
        error "power: $variable names no file; run the power through make block-compare"
    }
}
# python -m ahv.block.bench power-setup writes the settings, the VCD of the power sequence and the Liberty copy.
source $::env(AHV_SETTINGS)
foreach file [list $liberty $spef $vcd] {
    if {![file isfile $file]} {
        error "power: no $file"
    }
}

# Design and parasitics
step "reading $liberty, $::env(AHV_ODB) and $spef"
read_liberty $liberty
read_db $::env(AHV_ODB)
read_spef $spef
set_input_transition $input_transition [all_inputs]
set_load $load [all_outputs]
# read_vcd needs a clock; activities are toggles over the VCD's length, whatever its period
create_clock -name virtual -period $period

# Activity
step "reading $vcd"
read_vcd -scope $scope $vcd
report_activity_annotation

# Power
step "writing $power"
report_power -digits 8
report_power -digits 8 > $power
step "done"
