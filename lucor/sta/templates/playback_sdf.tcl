# SDF of a design for the Verilog playback (lucor/correlate/playback.py):
# the design read and constrained as the realpaths scripts time it, then
# OpenSTA's delays (min and max, from the SPEF's parasitics) written.
# vars: libs verilog top spef clock period slew data_inputs sdf
source [file join [file dirname [info script]] realpaths_design.tcl]
# a clear arc's IOPATHs are written as 0 unless OpenSTA times preset/clear
# arcs (measured: lucor_dfrtp_1's RESET_B->Q came out (0.000::0.000))
set sta_preset_clear_arcs_enabled 1
write_sdf -digits 6 -no_timestamp -no_version $sdf
puts "LUCOR_DONE"
