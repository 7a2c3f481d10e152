# goosefe core layout: the charge amplifier (csa), the shaper and the comparator, each a top cell
# drawn from the kit's device generators (MOS, rhigh, rppd, cap_cmim) and the kit's fixed npn13G2
# cell; every device is placed and every wire drawn here.
# Files, beside this one: common.tcl (the helpers every block uses), then one a block, csa.tcl,
# shaper.tcl and comparator.tcl (each a proc draw_CELL and its small helpers); this file runs them.
# Run by `make layout`, one cell a run, in build/layout/CELL:
#   CELLS=csa magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core.tcl
# writes CELL.gds there (layout/gdsfix.py then adds the resistor markers that Magic leaves out).
# Units: um. Magic keeps no .mag: each run starts from an empty folder.

if {[catch {
# the folder of this script (the run's own folder is build/layout/CELL)
set layout_dir [file dirname [file normalize [info script]]]
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
source [file join $layout_dir common.tcl]

foreach cell $env(CELLS) {
    source [file join $layout_dir $cell.tcl]
    load $cell -silent
    box values 0 0 0 0
    draw_$cell
    select top cell
    gds write $cell.gds
}
} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
quit -noprompt
