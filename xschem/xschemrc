# The machine's default PDK is another kit, so the IHP kit is named here.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
