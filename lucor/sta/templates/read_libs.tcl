# Read Liberty files; OpenSTA prints nothing when a file reads clean.
# vars: libs
foreach lib $libs {
  read_liberty $lib
}
puts "LUCOR_READ_OK [llength $libs]"
