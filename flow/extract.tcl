# flat capacitance-only extraction of build/layout/$CELL.gds into build/layout/$CELL.magic.spice
set cell $env(CELL)
cd build/layout
file mkdir extract

gds read $cell.gds
load $cell
select top cell

extract path extract
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice -p extract -o $cell.magic.spice
quit -noprompt
