title = "phases that do not fill the years"
years = 1
wl_high_ns = 1.5
rows = 16
[[phase]]
name = "drive"
mode = "active"
hours = 8000
vdd = 1.8
temp = 25
reads_per_s = 0
