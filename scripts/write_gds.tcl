# Run by `make layout-png` in build/layout: writes the drawn array, with every cell under it, as
# array.gds for the docs' pictures (never committed).
load array
gds write array.gds
quit -noprompt
