title = "one year: a month driving at 1.8 V, 85 C, the rest asleep at 25 C"
years = 1
wl_high_ns = 1.5
rows = 16
[[phase]]
name = "drive"
mode = "active"
hours = 730
vdd = 1.8
temp = 85
reads_per_s = 1e5
[[phase]]
name = "parked"
mode = "sleep"
hours = 8036
vdd = 1.8
temp = 25
