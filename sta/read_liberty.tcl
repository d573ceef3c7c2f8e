# sta takes a single script and no arguments, so the libraries come in
# through SHELFCHAR_LIBERTY as a Tcl list of paths.
if {![info exists ::env(SHELFCHAR_LIBERTY)] || [llength $::env(SHELFCHAR_LIBERTY)] == 0} {
  puts "Error: SHELFCHAR_LIBERTY names no library"
  exit 1
}

foreach path $::env(SHELFCHAR_LIBERTY) {
  read_liberty $path
}

# A read that leaves no library or no cell behind is not a pass
if {[llength [get_libs -quiet *]] != [llength $::env(SHELFCHAR_LIBERTY)]} {
  puts "Error: [llength [get_libs -quiet *]] libraries loaded from [llength $::env(SHELFCHAR_LIBERTY)] files"
  exit 1
}
if {[llength [get_lib_cells -quiet */*]] == 0} {
  puts "Error: the library holds no cell"
  exit 1
}
