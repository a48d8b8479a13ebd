read_db $::env(COL_CAL_ODB)
puts "antenna_nets = [check_antennas]"
