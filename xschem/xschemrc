# --------------------------------------------------------------------------
# xschemrc    kit symbols and the project's own schematics
# --------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)]} {
  puts stderr "error: PDK_ROOT is not set to the kit folder"
  exit 1
}
if {![info exists env(PDK)]} { set env(PDK) sky130A }

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
