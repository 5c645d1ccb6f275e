set cell $env(CELL)
set gds [file normalize $env(GDS)]
set out [file normalize $env(OUT)]
file mkdir $out
cd $out
crashbackups stop
drc off

if {[catch {
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $gds" }
    load $cell
    select top cell
    expand

    # flat, because Magic finds a device only where its layers share a cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    puts "UNIT [cif scale out]"

    # capacitance only, as in the sign-off extraction
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}_flat.spice
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
