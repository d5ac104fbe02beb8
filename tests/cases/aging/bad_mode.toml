title = "a phase whose mode is none of active, sleep, off"
years = 1
wl_high_ns = 1.5
rows = 16
[[phase]]
name = "drive"
mode = "standby"
hours = 8766
vdd = 1.8
temp = 25
