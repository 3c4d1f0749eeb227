[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "sf_cold"
process = "sf"

[[spec]]
name = "vref"
figure = "op.vref_v"

[[spec]]
name = "vref_tc"
figure = "temp.vref_tc_ppm"

[[spec]]
name = "psrr_1k"
figure = "psrr.psrr_1k_db"
