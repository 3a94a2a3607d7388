# Read back an SDF OpenSTA wrote; prints nothing when it reads clean.
# vars: libs verilog top spef sdf
foreach lib $libs { read_liberty $lib }
read_verilog $verilog
link_design $top
read_spef $spef
read_sdf $sdf
puts "LUCOR_SDF_OK"
