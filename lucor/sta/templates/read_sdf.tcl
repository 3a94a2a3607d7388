# Read back an SDF OpenSTA wrote; prints nothing when it reads clean.
# vars: libs verilog top spef sdf
source [file join [file dirname [info script]] read_design.tcl]
read_spef $spef
read_sdf $sdf
puts "LUCOR_SDF_OK"
