# nqs bench: the loopgain bench with the kit's NQS card (rfmode=1) on every input
# pair device of the netlist
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches deck.tcl]
source [file join $root benches netlist.tcl]

deck::setup nqs

# rfmode picks the model card when the netlist is read, so it goes on the instance lines
set pairs [netlist::pairs [netlist::read $deck::netlist]]
set text [netlist::set_param [measure::read_text $deck::netlist] rrbuf_input \
    [lmap pair $pairs {lindex $pair 0}] rfmode 1]
set rewritten [file join $deck::folder cells_nqs.spice]
set channel [open $rewritten w]
puts -nonewline $channel $text
close $channel
set deck::netlist $rewritten

cd $deck::folder
deck::simulate loopgain benches/loopgain.sp
measure::figure nqs_devices [llength $pairs] %d
puts [string trimright [exec tclsh [file join $root benches loopgain.tcl]] \n]
