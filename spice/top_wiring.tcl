# pewlc: hierarchical extraction of the top cell and of its bare placement

drc off
gds noduplicates true
gds read ../layout/pewlc.gds
gds read ../layout/pewlc_placed.gds
# Extract the leaves once, with the wired top; the bare top reuses their files.
foreach cell {pewlc pewlc_placed} {
    load $cell
    select top cell
    if {$cell eq "pewlc"} { extract all } else { extract cell $cell }
    ext2spice hierarchy on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $cell.hier.spice
}
quit -noprompt
