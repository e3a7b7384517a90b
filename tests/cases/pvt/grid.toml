include = "signoff/hueline.toml"
name = "pvt_case"

[[corner]]
name = "reference"
process = "tt"
vdd = 1.8
temp = 27
params = { vddd = 1.8 }

[[corner]]
name = "tt_1v62_27_typ"
process = "tt"
vdd = 1.62
temp = 27
params = { vddd = 1.98 }

[[corner]]
name = "ss_1v62_27_typ"
process = "ss"
vdd = 1.62
temp = 27
params = { vddd = 1.98 }

[[corner]]
name = "ff_1v62_27_typ"
process = "ff"
vdd = 1.62
temp = 27
params = { vddd = 1.98 }

[[corner]]
name = "sf_1v62_27_typ"
process = "sf"
vdd = 1.62
temp = 27
params = { vddd = 1.98 }

[[corner]]
name = "fs_1v62_27_typ"
process = "fs"
vdd = 1.62
temp = 27
params = { vddd = 1.98 }

[[corner]]
name = "tt_1v62_m40_high"
process = "tt"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = { vddd = 1.98 }

[[corner]]
name = "ff_1v62_m40_high"
process = "ff"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = { vddd = 1.98 }

[[corner]]
name = "tt_1v98_125_low"
process = "tt"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = { vddd = 1.62 }

[[corner]]
name = "ss_1v98_125_low"
process = "ss"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = { vddd = 1.62 }
