# sta takes a single script and no arguments, so the libraries come in
# through SHELFCHAR_LIBERTY as a Tcl list of paths.
if {![info exists ::env(SHELFCHAR_LIBERTY)] || [llength $::env(SHELFCHAR_LIBERTY)] == 0} {
  puts "Error: SHELFCHAR_LIBERTY names no library"
  exit 1
}

foreach path $::env(SHELFCHAR_LIBERTY) {
  read_liberty $path
}
