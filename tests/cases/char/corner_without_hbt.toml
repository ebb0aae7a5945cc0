kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25
res = "typ"
cap = "typ"
hbt = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
