# GDS of one drawn block, for its picture

# Read the cell named by LAYOUT_CELL from build/layout
if {![info exists env(LAYOUT_CELL)]} {
    puts stderr "gds_write: set LAYOUT_CELL"
    exit 1
}
set cell $env(LAYOUT_CELL)
cd build/layout
load $cell
gds write $cell.gds
quit -noprompt
