# sa_core extraction, fingers merged
# Run from build/layout by make layout; writes sa_core_merged.spice beside the GDS.

# Read the drawn core flat
drc off
crashbackups stop
gds read sa_core.gds
load sa_core
select top cell
expand
flatten sa_core_flat
load sa_core_flat
select top cell

# Extract devices and every coupling capacitance
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0

# Merge parallel fingers into one device each
# Magic writes each finger as a device of its own, and a bench's time follows its device count.
ext2spice merge aggressive
ext2spice -o sa_core_raw.spice
puts "extract: wrote sa_core_raw.spice"

# Read the netlist back, joining continuation lines
set in [open sa_core_raw.spice r]
set cards {}
foreach line [split [read $in] "\n"] {
  if {[string match "+*" $line] && [llength $cards]} {
    lset cards end "[lindex $cards end] [string range $line 1 end]"
  } else {
    lappend cards $line
  }
}
close $in

# Find the nodes that only capacitors touch
# A poly resistor's body is a node of Magic's with capacitance and no device terminal; left
# floating it makes the operating point singular, so it gets 1e15 ohm to vss.
set wired {}
set coupled {}
set couplings {}
foreach card $cards {
  set fields [regexp -all -inline {\S+} $card]
  switch -glob -- [lindex $fields 0] {
    .subckt { foreach node [lrange $fields 2 end] { dict set wired $node 1 } }
    X* {
      foreach field [lrange $fields 1 end-1] {
        if {[string first = $field] >= 0} break
        dict set wired $field 1
      }
    }
    C* {
      foreach node [lrange $fields 1 2] { dict set coupled $node 1 }
      lappend couplings [join [concat [lsort [lrange $fields 1 2]] [lrange $fields 3 end]]]
    }
  }
}
set floating {}
foreach node [dict keys $coupled] {
  if {![dict exists $wired $node]} { lappend floating $node }
}

# Sort the capacitors by their nodes
# Magic writes them in an order that changes from run to run, and each one's two nodes in either
# order, and either moves the whole-IP figures by up to half a dB through the solver's numerics.
# Each capacitor's nodes are put in order above, then the capacitors.
set couplings [lsort $couplings]
set floating [lsort $floating]

# Write the cell under the schematic's name, every MOS with its drawn junctions
set out [open sa_core_merged.spice w]
set devices 0
foreach card $cards {
  if {[string match C* $card]} continue
  if {[regexp {^\.subckt sa_core_flat } $card]} {
    regsub {sa_core_flat} $card {sa_core} card
  } elseif {[regexp {^\.ends} $card]} {
    set index 0
    foreach coupling $couplings { puts $out "C[incr index] $coupling" }
    set index 0
    foreach node $floating { puts $out "Rfloat[incr index] $node vss 1e15" }
    set card ".ends sa_core"
  } elseif {[regexp {^X\S+ .* sg13_(lv|hv)_(n|p)mos( |$)} $card]} {
    append card " pre_layout=0"
    incr devices
  }
  puts $out $card
}
close $out
puts "extract: [llength $floating] resistor bodies tied to vss through 1e15 ohm"
puts "extract: wrote sa_core_merged.spice, $devices MOS instances after merging"
quit -noprompt
