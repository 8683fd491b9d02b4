# Stivra drawn core: flat netlist with capacitance for simulation, from the GDS

set gds_file [file normalize build/gds/stivra_core.gds]
set work [file normalize build/layout]
file mkdir $work
cd $work
foreach old [glob -nocomplain *.ext] { file delete $old }

gds read $gds_file
load stivra_core
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice merge conservative
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o flat.spice

# Fold the parallel fingers of each device into one instance with m and mult. With an
# instance a finger the kit's models take about 1 MB and 25 ms each in ngspice, and the
# stability bench grew past 15 GB. mult keeps the mismatch of each device.
set in [open flat.spice]
set lines [split [read $in] \n]
close $in
set out [open stivra_core.spice w]
puts $out "* stivra_core, extracted by Magic from build/gds/stivra_core.gds, parallel fingers folded"
puts $out ".subckt stivra_core VDD VSS VREF IB PD INP INN VCMD OFS0 OFS1 OFS2 OFS3 OFS4 OUTP OUTN"
# Magic writes the same wire capacitors in an order that changes from one extraction to
# the next, and the order of a netlist's elements moves the last digits of a long
# transient (0.06 dB of the transistor SFDR at ff_hot). Sorted and renumbered, the
# capacitors keep one order; Magic's sums still move a value's last printed digit now
# and then (73.99805f against 73.99804f).
set caps {}
foreach line $lines {
  set line [string map {# {}} $line]
  if {$line eq "" || [string index $line 0] eq "*" || [string match .* $line]} continue
  if {[regexp {^C\S+ \S+ \S+ 0$} $line]} continue
  if {[regexp {^C\S+ (.*)$} $line -> cap]} {
    lappend caps $cap
    continue
  }
  if {[regexp {^(X.*) M=([0-9]+)$} $line -> device count]} {
    set line "$device mult=$count m=$count"
  }
  puts $out $line
}
set number 0
foreach cap [lsort $caps] {
  puts $out "C$number $cap"
  incr number
}
puts $out ".ends stivra_core"
close $out
quit -noprompt
