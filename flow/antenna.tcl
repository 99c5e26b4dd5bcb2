# Antenna check of the routed layout

read_db $::env(FINAL_ODB)
check_antennas
