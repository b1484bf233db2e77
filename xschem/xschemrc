# xschem set-up of phalatch: the IHP SG13G2 kit's rc file, then our own schematics

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}

# The machine's PDK is sky130A, and the kit's rc file builds its paths from $PDK
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

set project_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem
set netlist_dir [file dirname $project_xschem]/build/xschem
