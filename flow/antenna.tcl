read_db $::env(LPF_RESULTS)/6_final.odb
set nets [check_antennas -report_file $::env(LPF_REPORTS)/final_antennas.log]
puts "antenna_violations $nets"
