# Bank extraction

foreach name {JOLK_TECH_LEF JOLK_DEF JOLK_SPICE JOLK_RUN} {
    if {![info exists ::env($name)]} {
        puts stderr "extract: $name is not set"
        quit -noprompt
    }
}

# Read the routed bank over the kit's cells
lef read $::env(JOLK_TECH_LEF)
def read $::env(JOLK_DEF) -labels
load jolk_regbank8
select top cell

# Write the .ext files into the run folder, because Magic otherwise writes them beside the kit's cells
extract path $::env(JOLK_RUN)

# Leave coupling out, because across the hierarchy it turns the cells' internal nodes into ports
extract do capacitance
extract no resistance
extract no coupling
extract all

# Write the hierarchical netlist
ext2spice hierarchy on
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $::env(JOLK_SPICE)
puts "extract: wrote $::env(JOLK_SPICE)"
quit -noprompt
