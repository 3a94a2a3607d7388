# Read the Liberty files, read the Verilog netlist and link its top: the
# preamble every Lucor OpenSTA script sources.  OpenSTA prints nothing when
# the files read clean (run_sta fails on any warning or error).
# vars: libs verilog top
foreach lib $libs { read_liberty $lib }
read_verilog $verilog
link_design $top
