# a deliberately broken profile: a table header never closed
title = "garbled"
years = 1
[[phase
