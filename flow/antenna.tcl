read_db $::env(FINAL_ODB)
check_antennas -report_file $::env(ANTENNA_REPORT)
