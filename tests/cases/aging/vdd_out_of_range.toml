title = "a supply outside the specification's range"
years = 1
wl_high_ns = 1.5
rows = 16
[[phase]]
name = "drive"
mode = "active"
hours = 8766
vdd = 3.3
temp = 25
reads_per_s = 0
