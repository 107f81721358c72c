# Routed block extraction

proc step {text} {
    puts "extract: $text"
}

# Magic ends a script that raises an error with status 0, so every failure exits here with status 1.
proc fail {text} {
    puts stderr "extract: error: $text"
    exit 1
}

foreach variable {AHV_GDS AHV_MODULE AHV_OUT} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        fail "$variable is not set; run the extraction through make block-compare"
    }
}
set gds $::env(AHV_GDS)
set module $::env(AHV_MODULE)
set out $::env(AHV_OUT)
if {![file isfile $gds]} {
    fail "no block layout $gds"
}
set work [file rootname $out]_ext
file mkdir $work
file delete -force $out

# Layout
step "reading $gds"
if {[catch {gds read $gds} message]} {
    fail "can't read $gds: $message"
}
if {[lsearch [cellname list allcells] $module] < 0} {
    fail "$gds holds no cell $module"
}
load $module
select top cell

# Extraction
# The hierarchy is extracted whole and written flat, so a wire that crosses a cell couples to its inner nets.
step "extracting $module into $work"
if {[catch {
    extract path $work
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p $work -o $out $module
} message]} {
    fail "extraction of $module failed: $message"
}
if {![file isfile $out]} {
    fail "ext2spice wrote no $out"
}
step "wrote $out"
exit 0
