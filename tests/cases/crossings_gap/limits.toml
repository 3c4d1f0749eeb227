[[spec]]
name = "vref"
figure = "op.vref_v"
min = 0.95
max = 1.15

[[spec]]
name = "vref_tc"
figure = "temp.vref_tc_ppm"
max = 60

[[spec]]
name = "psrr_1k"
figure = "psrr.psrr_1k_db"
min = 45
