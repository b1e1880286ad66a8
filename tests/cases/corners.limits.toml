kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.425
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.575
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.425
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
