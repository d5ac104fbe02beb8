# Extract the drawn array (build/layout/array.mag) with capacitance to build/array/array.spice,
# flat, every coupling kept (cthresh 0). Run by `make array-caps` from build/array.
addpath ../layout
load array
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o array.spice
quit -noprompt
