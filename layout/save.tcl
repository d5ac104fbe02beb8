# Run by `make layout` in build/layout: draws the cell whose script is the argument, then writes it
# and every cell it uses there as .mag files.
set script [lindex $argv end]
source $script
select top cell
writeall force
quit -noprompt
