# xschem set-up for this block: the kit's rc, then this folder and the
# block's bench templates on the symbol search path.
if { ![info exists env(PDK)] } { set ::env(PDK) ihp-sg13g2 }
if { ![info exists PDK] } {
  source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/../cace/templates
