# xschem set-up for the xo32k schematics: the kit's libraries plus this folder
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set dark_colorscheme 0
