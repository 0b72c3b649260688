# Writes the LEF abstract of each cell named in env CELLS from its GDS under build/layout.
# Run headless: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl

foreach cell $::env(CELLS) {
    gds read build/layout/$cell.gds
    load $cell
    select top cell
    lef write build/layout/$cell.lef -hide
}
quit -noprompt
