# Sleep power of a parked macro
#
# Inputs come from the environment: JOLK_LIBERTY, JOLK_NETLIST, JOLK_TOP and JOLK_WHEN, the state as a
# when string over every signal pin, and JOLK_MATCH, the number of leakage_power groups that must match
# it (1 unless set). Run with `sta -no_init -exit`.

# Check the inputs
foreach name {JOLK_LIBERTY JOLK_NETLIST JOLK_TOP JOLK_WHEN} {
  if { ![info exists env($name)] || $env($name) eq "" } {
    error "$name is not set"
  }
}

proc read_text { path } {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Read the pin levels of a conjunction such as CLK&!EN
proc pin_levels { when } {
  set levels [dict create]
  foreach literal [split $when "&"] {
    if { ![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $literal -> negated pin] } {
      error "when \"$when\": cannot read the literal \"$literal\""
    }
    if { [dict exists $levels $pin] } {
      error "when \"$when\": $pin appears twice"
    }
    dict set levels $pin [expr { $negated eq "" }]
  }
  return $levels
}

# List the when strings of a cell's leakage_power groups
# They are read from the file, because OpenSTA does not list them.
proc leakage_whens { path cell } {
  set text [read_text $path]
  set header [format {\ycell\s*\(\s*"?%s"?\s*\)\s*\{} $cell]
  if { ![regexp -indices $header $text found] } {
    error "$path: no cell $cell"
  }
  set body [string range $text [lindex $found 1] end]
  if { [regexp -indices {\ycell\s*\(} $body next] } {
    set body [string range $body 0 [lindex $next 0]]
  }
  set whens {}
  foreach {group contents} [regexp -all -inline {leakage_power\s*\(\s*\)\s*\{([^\{\}]*)\}} $body] {
    if { ![regexp {\ywhen\s*:\s*"([^"]*)"} $contents -> when] } {
      error "$path: $cell has a leakage_power group without a when string"
    }
    lappend whens $when
  }
  return $whens
}

# Read and link the design
read_liberty $env(JOLK_LIBERTY)
read_verilog $env(JOLK_NETLIST)
link_design $env(JOLK_TOP)

# Find the one macro instance
set instances [get_cells *]
if { [llength $instances] != 1 } {
  error "$env(JOLK_TOP) holds [llength $instances] instances, not one"
}
set instance [lindex $instances 0]
set instance_name [get_full_name $instance]
set cell [get_property $instance ref_name]
if { [get_lib_cells -quiet */$cell] eq "" } {
  error "$instance_name: no Liberty cell $cell"
}

# Park every signal pin, inputs through their ports and outputs on the pin
set levels [pin_levels $env(JOLK_WHEN)]
set parked {}
foreach pin [get_pins -of_objects $instance] {
  set name [get_property $pin lib_pin_name]
  set direction [get_property $pin direction]
  if { $direction eq "internal" } {
    continue
  }
  if { ![dict exists $levels $name] } {
    error "when \"$env(JOLK_WHEN)\" leaves $name unparked"
  }
  set level [dict get $levels $name]
  if { $direction eq "input" } {
    set ports [get_ports -quiet -of_objects [get_nets -quiet -of_objects $pin]]
    if { [llength $ports] != 1 || [get_property $ports direction] ne "input" } {
      error "[get_full_name $pin] is not driven by exactly one input port"
    }
    set_power_activity -input_ports $ports -density 0 -duty $level
  } elseif { $direction eq "output" } {
    set_power_activity -pins $pin -density 0 -duty $level
  } else {
    error "[get_full_name $pin] has the direction $direction"
  }
  lappend parked $name
}
foreach name [dict keys $levels] {
  if { [lsearch -exact $parked $name] < 0 } {
    error "when \"$env(JOLK_WHEN)\" names $name, which $cell does not have"
  }
}

# Match exactly one when group, or none where JOLK_MATCH is 0
# With no match OpenSTA falls back to cell_leakage_power, which must never be printed as the state's figure.
set wanted 1
if { [info exists env(JOLK_MATCH)] } {
  set wanted $env(JOLK_MATCH)
  if { $wanted ne "0" && $wanted ne "1" } {
    error "JOLK_MATCH is \"$wanted\", not 0 or 1"
  }
}
set matches 0
foreach when [leakage_whens $env(JOLK_LIBERTY) $cell] {
  set match 1
  dict for {name level} [pin_levels $when] {
    if { ![dict exists $levels $name] } {
      error "$cell when \"$when\" names $name, which is not parked"
    }
    if { [dict get $levels $name] != $level } {
      set match 0
    }
  }
  incr matches $match
}
if { $matches != $wanted } {
  error "$cell: $matches leakage_power groups match \"$env(JOLK_WHEN)\", not $wanted"
}

# Report and read back the instance's power
report_power -instances $instance -digits 6 > power.rpt
set rows {}
foreach line [split [read_text power.rpt] "\n"] {
  set fields [regexp -all -inline {\S+} $line]
  if { [llength $fields] == 5 && [lindex $fields 4] eq $instance_name } {
    lappend rows [lrange $fields 0 3]
  }
}
if { [llength $rows] != 1 } {
  error "power.rpt: [llength $rows] rows for $instance_name, not one"
}
lassign [lindex $rows 0] internal switching leakage total
foreach value [list $internal $switching $leakage $total] {
  if { ![string is double -strict $value] } {
    error "power.rpt: cannot read $value as a number"
  }
}
if { $internal != 0 || $switching != 0 || $leakage <= 0 || $total != $leakage } {
  error "power.rpt: $instance_name is not parked (internal $internal, switching $switching, leakage $leakage W)"
}
puts "leakage_W $leakage"
