kind = "models"

[[spec]]
name = "corner_3db"
figure = "ac.f3db_mhz"
min = 20
max = 31
unit = "MHz"
about = "-3 dB corner"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.0
unit = "dB"
about = "passband peaking"

[[spec]]
name = "atten_100m"
figure = "ac.atten_100m_db"
min = 40
unit = "dB"
about = "attenuation at 100 MHz"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -40
unit = "dBc"
about = "HD3 at 400 mVpp"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 500
unit = "uV"
about = "output noise"

[[spec]]
name = "stability_bq1"
figure = "stability.pm_bq1_deg"
min = 45
unit = "deg"
about = "phase margin, first follower"

[[spec]]
name = "stability_bq2"
figure = "stability.pm_bq2_deg"
min = 45
unit = "deg"
about = "phase margin, second follower"
