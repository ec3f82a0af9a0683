# Kit library, then the project's own symbols and cells
set brace_dir [file dirname [file normalize [info script]]]
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$brace_dir/symbols :$brace_dir
# Leaf cells are netlisted as subcircuits for the benches
set top_is_subckt 1
