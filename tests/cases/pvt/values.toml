# rc_ns of 50.04 and 32.24 over the reference's 40.0 put the corner just outside 20 to 31 MHz,
# 49.96 and 32.28 just inside
[reference]
rc_ns = 40.0
f3db_mhz = 25.0
peaking_db = 0.0
atten_100m_db = 55.0
hd3_dbc = -44.0
vn_uvrms = 420.0
pm_bq1_deg = 57.0
pm_bq2_deg = 72.0

# hd3 misses at the upper end of the common-mode range alone, the corner holds at both ends
[tt_1v62_27_typ]
"hd3_dbc@1.1" = -38.5
"f3db_mhz@0.9" = 23.5
rc_ns = 40.0
f3db_mhz = 24.0
peaking_db = 0.0
atten_100m_db = 55.0
hd3_dbc = -43.0
vn_uvrms = 430.0
pm_bq1_deg = 56.0
pm_bq2_deg = 70.0

[ss_1v62_27_typ]
rc_ns = 40.0
f3db_mhz = 23.7
peaking_db = 0.0
atten_100m_db = 54.0
hd3_dbc = -41.0
vn_uvrms = 410.0
pm_bq1_deg = 50.0
pm_bq2_deg = 60.0

[ff_1v62_27_typ]
rc_ns = 40.0
f3db_mhz = 24.6
peaking_db = 0.1
atten_100m_db = 56.0
hd3_dbc = -44.5
vn_uvrms = 440.0
pm_bq1_deg = 66.0
pm_bq2_deg = 74.0

[sf_1v62_27_typ]
rc_ns = 40.0
f3db_mhz = 23.28
peaking_db = 0.0
atten_100m_db = 42.0
hd3_dbc = -42.0
vn_uvrms = 480.0
pm_bq1_deg = 60.0
pm_bq2_deg = 46.0

[fs_1v62_27_typ]
rc_ns = 40.0
f3db_mhz = 24.1
peaking_db = 0.0
atten_100m_db = 41.0
hd3_dbc = -43.0
vn_uvrms = 425.0
pm_bq1_deg = 58.0
pm_bq2_deg = 70.0

[tt_1v62_m40_high]
rc_ns = 49.96
f3db_mhz = 19.9
peaking_db = 0.0
atten_100m_db = 54.0
hd3_dbc = -42.0
vn_uvrms = 400.0
pm_bq1_deg = 55.0
pm_bq2_deg = 55.0

[ff_1v62_m40_high]
rc_ns = 50.04
f3db_mhz = 19.5
peaking_db = 0.0
atten_100m_db = 54.0
hd3_dbc = -39.5
vn_uvrms = 400.0
pm_bq1_deg = 62.0
pm_bq2_deg = 66.0

[tt_1v98_125_low]
rc_ns = 32.28
f3db_mhz = 31.2
peaking_db = 0.0
atten_100m_db = 56.0
hd3_dbc = -44.0
vn_uvrms = 450.0
pm_bq1_deg = 65.0
pm_bq2_deg = 74.0

[ss_1v98_125_low]
rc_ns = 32.24
f3db_mhz = 31.6
peaking_db = 1.2
atten_100m_db = 55.0
hd3_dbc = -43.0
vn_uvrms = 445.0
pm_bq1_deg = 60.0
pm_bq2_deg = 72.0
