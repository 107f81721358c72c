# Routed block antenna check

proc step {text} {
    puts "antenna: $text"
}

if {![info exists ::env(AHV_ODB)] || ![file isfile $::env(AHV_ODB)]} {
    error "antenna: AHV_ODB names no routed database; run the check through make block-check"
}
set odb $::env(AHV_ODB)
step "reading $odb"
read_db $odb

# Gate area of the inputs
# Without ANTENNAGATEAREA on the cell pins, check_antennas has no gate to judge a wire against and finds
# nothing, so that case fails here rather than passing.
set block [ord::get_db_block]
set gates 0
foreach inst [$block getInsts] {
    foreach term [[$inst getMaster] getMTerms] {
        if {[$term getIoType] eq "INPUT" && [$term hasDefaultAntennaModel]} {
            incr gates
        }
    }
}
step "$gates input pins with an antenna model"

# Check
set violations [check_antennas -report_file [file rootname $odb]_antenna.rpt -verbose]
step "$violations violations"
if {$violations != 0} {
    error "antenna: $violations violations in $odb; see [file rootname $odb]_antenna.rpt"
}
if {$gates == 0} {
    error "antenna: no input pin of $odb carries an antenna gate area, so check_antennas judged nothing"
}
step "no violation"
