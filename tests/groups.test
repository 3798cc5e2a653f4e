# Known-answer tests for benches/netlist.tcl: reading, device groups by connectivity,
# simulator names and the rfmode rewrite

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::customMatch ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netlist.tcl]
set cases [file join $root tests cases]
set cells_path [file join $cases groups.spice]
set cells [measure::read_text $cells_path]

# The cells with each old text replaced by its new one, every old text being there
proc edited {args} {
    set text $::cells
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "groups.spice has no \"$old\""
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc design {{text ""}} {
    if {$text eq ""} {
        set text $::cells
    }
    netlist::parse $text groups.spice
}

proc within {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {target tolerance} $expected value $actual {
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# Reading

test read-1.1 {cells and ports, lower-cased} -body {
    set parsed [design]
    list [dict keys [dict get $parsed cells]] [dict get $parsed cells rrbuf_sum ports]
} -result {{rrbuf_input rrbuf_sum rrbuf} {dn1 dn2 dp1 dp2 pd pdb vgp vgn vbn vbp vcp vcn vdd vss}}

test read-1.2 {continuation line joined to its card} -body {
    set record [dict get [design] cells rrbuf_input instances x0]
    list [dict get $record nodes] [dict get $record cell] [dict get $record params w]
} -result {{tn inn dn1 vss} sg13_hv_nmos 6.5u}

test read-1.3 {braced and quoted expressions with blanks, blanks around =} -body {
    set parsed [netlist::parse "X1 a b c d sg13_hv_nmos w = {2 * wu} l='1u + 1u'\n" inline]
    dict get $parsed top x1 params
} -result {w {{2 * wu}} l {'1u + 1u'}}

test read-1.4 {deck title skipped, control block and includes left alone} -body {
    set parsed [netlist::parse "Xtitle is no card\n.include cells.spice\nRl out 0 1k\n.control\nprint all > x.txt\n.endc\n.end\nafter the end\n" deck 1]
    dict keys [dict get $parsed top]
} -result rl

test read-1.5 {ports end where the parameters begin} -body {
    dict get [netlist::parse ".subckt cell a b params: w=1u l={2*w}\n.ends cell\n" inline] cells cell ports
} -result {a b}

test read-2.1 {instance with no cell} -body {
    design "$cells\nX9 DN1\n"
} -returnCodes error -match glob -result {*groups.spice line *: x9 has no nodes or no cell}

test read-2.2 {field after the parameters} -body {
    design "$cells\nX9 a b c d sg13_hv_nmos w=1u stray\n"
} -returnCodes error -match glob -result {*"stray" after the parameters of x9}

test read-2.3 {unbalanced brace} -body {
    design "$cells\nX9 a b c d sg13_hv_nmos w=\{2*wu\n"
} -returnCodes error -match glob -result {*unbalanced brace or quote*}

test read-2.4 {line that is no card} -body {
    design [edited "C0 INP VSS 1.2f" "C0 INP VSS 1.2f\n1.5e-3 2.0"]
} -returnCodes error -match glob -result {*groups.spice line 15: cannot read "1.5e-3 2.0"}

test read-2.5 {continuation with nothing before it} -body {
    design "+ w=1u\n$cells"
} -returnCodes error -match glob -result {*line 1: continuation with no card before it}

test read-2.6 {subcircuit with no .ends} -body {
    design [edited ".ends rrbuf\n" ""]
} -returnCodes error -match glob -result {*rrbuf has no .ends}

test read-2.7 {subcircuit inside another} -body {
    design [edited ".ends rrbuf_input\n" ""]
} -returnCodes error -match glob -result {*.subckt inside rrbuf_input}

test read-2.8 {instance name twice in a cell} -body {
    design [edited "X7 mirp" "X6 mirp"]
} -returnCodes error -match glob -result {*x6 appears twice}

test read-2.9 {missing file} -body {
    netlist::read [file join $cases no_cells.spice]
} -returnCodes error -match glob -result {*no_cells.spice: no such file}

test read-2.10 {a cell in two files} -body {
    netlist::merge [design] [design]
} -returnCodes error -match glob -result {*rrbuf_input is defined twice}

# Groups

test groups-1.1 {pairs: gate on INP or INN, either diffusion order, dummies left out} -body {
    netlist::pairs [design]
} -result {{x0 n sg13_hv_nmos} {x1 n sg13_hv_nmos} {x2 p sg13_hv_pmos} {x3 p sg13_hv_pmos}}

test groups-1.2 {dummies are no transistors} -body {
    lmap device [netlist::transistors [design] rrbuf_input] {lindex $device 0}
} -result {x0 x1 x2 x3 x6 x7 x8}

test groups-1.3 {sources: on DN1 or DN2, cascodes on VCP left out} -body {
    dict get [netlist::groups [design]] sources
} -result {{rrbuf_sum xms1} {rrbuf_sum xms2} {rrbuf_sum xms3}}

test groups-1.4 {mirror: on DP1 or DP2, cascodes on VCN left out} -body {
    dict get [netlist::groups [design]] mirror
} -result {{rrbuf_sum xmb1} {rrbuf_sum xmb2}}

# xms3's far diffusion is VDD, which XRBS also meets
test groups-1.5 {degeneration: on a far diffusion, not on a rail} -body {
    dict get [netlist::groups [design]] degeneration
} -result {{rrbuf_sum xrs1} {rrbuf_sum xrs2} {rrbuf_sum xrb1} {rrbuf_sum xrb2}}

test groups-1.6 {ports in the order of spice/ give the same groups} -body {
    set reordered [edited ".subckt rrbuf_sum DN1 DN2 DP1 DP2 PD PDB VGP VGN VBN VBP VCP VCN VDD VSS" \
        ".subckt rrbuf_sum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP VDD VSS PD PDB"]
    expr {[netlist::groups [design $reordered]] eq [netlist::groups [design]]}
} -result 1

test groups-2.1 {no pair device} -body {
    netlist::groups [design [edited "X0 tn INN" "X0 tn VBN" "X1 DN2 INP" "X1 DN2 VBN" \
        "X2 tp inp" "X2 tp VBP" "X3 DP1 INN" "X3 DP1 VBP"]]
} -returnCodes error -match glob -result {*no pair device in rrbuf_input*}

test groups-2.2 {no source device} -body {
    netlist::groups [design [edited "XMS1 DN1 VBS" "XMS1 DN1 VCP" "XMS2 SS2 VBS" "XMS2 SS2 VCP" \
        "XMS3 DN1 VBS" "XMS3 DN1 VCP"]]
} -returnCodes error -match glob -result {*no device found for the group sources}

test groups-2.3 {no mirror device} -body {
    netlist::groups [design [edited "XMB1 DP1 FB" "XMB1 DP1 VCN" "XMB2 SB2 FB" "XMB2 SB2 VCN"]]
} -returnCodes error -match glob -result {*no device found for the group mirror}

test groups-2.4 {no degeneration resistor} -body {
    netlist::groups [design [edited "XRS1 VDD SS1 VSS rppd" "XRS1 VDD SS1 VSS rhigh" \
        "XRS2 SS2 VDD VSS rppd" "XRS2 SS2 VDD VSS rhigh" "XRB1 SB1 VSS VSS rppd" "XRB1 SB1 VSS VSS rhigh" \
        "XRB2 VSS SB2 VSS rppd" "XRB2 VSS SB2 VSS rhigh"]]
} -returnCodes error -match glob -result {*no device found for the group degeneration}

test groups-2.5 {no summing cell} -body {
    netlist::groups [design [edited "rrbuf_sum DN1" "rrbuf_fold DN1" ".ends rrbuf_sum" ".ends rrbuf_fold"]]
} -returnCodes error -match glob -result {*no cell rrbuf_sum}

test groups-2.6 {cascode bias port missing} -body {
    netlist::groups [design [edited "VBN VBP VCP VCN VDD VSS\n" "VBN VBP VCN VDD VSS\n"]]
} -returnCodes error -match glob -result {*rrbuf_sum has no port VCP}

test groups-2.7 {MOS with three terminals} -body {
    netlist::pairs [design [edited "X1 DN2 INP tn VSS sg13_hv_nmos" "X1 DN2 INP tn sg13_hv_nmos"]]
} -returnCodes error -match glob -result {*x1 has 3 terminals, not 4}

test groups-2.8 {rppd with two terminals} -body {
    netlist::groups [design [edited "XRB1 SB1 VSS VSS rppd" "XRB1 SB1 VSS rppd"]]
} -returnCodes error -match glob -result {*xrb1 has 2 terminals, not 3}

test groups-2.9 {a device in two groups} -body {
    netlist::groups [design [edited "XMB1 DP1 FB SB1" "XMB1 DP1 FB DN1"]]
} -returnCodes error -match glob -result {*rrbuf_sum.xmb1 is in both sources and mirror}

# Simulator names

set deck "* deck\nXdut inp inn out pd ib vdd 0 rrbuf\nRload out 0 1k\nXMB1 bref bref vddb vddb sg13_hv_pmos w=20u l=10u\n"
set simulated [netlist::merge [design] [netlist::parse $deck deck 1]]

test names-1.1 {kit transistor under two cells} -body {
    netlist::device $simulated n.xdut.xinput.x2.nsg13_hv_pmos
} -result {rrbuf_input x2}

test names-1.2 {rppd's own resistor} -body {
    netlist::device $simulated n.xdut.xsum.xrb1.nr1
} -result {rrbuf_sum xrb1}

test names-1.3 {plain element of a cell, in capitals} -body {
    netlist::device $simulated R.XDUT.RL
} -result {rrbuf rl}

test names-1.4 {the deck's own devices} -body {
    list [netlist::device $simulated rload] [netlist::device $simulated n.xmb1.nsg13_hv_pmos]
} -result {{{} rload} {{} xmb1}}

test names-2.1 {no such instance} -body {
    netlist::device $simulated n.xdut.xsum.xmz.nsg13_hv_nmos
} -returnCodes error -match glob -result {*no instance xmz in rrbuf_sum}

test names-2.2 {type letter that does not fit the name} -body {
    netlist::device $simulated q.xdut.xsum.xrb1.nr1
} -returnCodes error -match glob -result {*cannot read the device name*}

test names-2.3 {name that ends on a cell} -body {
    netlist::device $simulated x.xdut.xsum
} -returnCodes error -match glob -result {*names the cell rrbuf_sum, not a device in it}

# Group sums: 3-4-5 in pairs, 6-8-10 in sources, the cascode and the load in rest (24-7-25)

set shares {
    {n.xdut.xinput.x0.nsg13_hv_nmos 3e-9} {n.xdut.xinput.x2.nsg13_hv_pmos 4e-9}
    {n.xdut.xsum.xms1.nsg13_hv_pmos 6e-9} {n.xdut.xsum.xms2.nsg13_hv_pmos 8e-9}
    {n.xdut.xsum.xmb2.nsg13_hv_nmos 1.5e-9} {n.xdut.xsum.xrs2.nr1 2.5e-9}
    {n.xdut.xsum.xmc1.nsg13_hv_nmos 24e-9} {rload 7e-9}
}

proc sums {groups shares} {
    set result [netlist::group_sums $::simulated $groups $shares]
    lmap group {pairs sources mirror degeneration rest} {dict get $result $group}
}

set expected_sums {5e-9 1e-15 10e-9 1e-15 1.5e-9 1e-15 2.5e-9 1e-15 25e-9 1e-15}

test sums-1.1 {root sums of squares by group} -body {
    sums [netlist::groups [design]] $shares
} -match within -result $expected_sums

test sums-1.2 {devices given in the other order} -body {
    sums [netlist::groups [design]] [lreverse $shares]
} -match within -result $expected_sums

test sums-1.3 {groups given in the other order} -body {
    set groups [netlist::groups [design]]
    set reversed [dict create]
    foreach group [lreverse [dict keys $groups]] {
        dict set reversed $group [lreverse [dict get $groups $group]]
    }
    sums $reversed $shares
} -match within -result $expected_sums

test sums-2.1 {a share that is no number} -body {
    netlist::group_sums $simulated [netlist::groups [design]] {{rload nan}}
} -returnCodes error -match glob -result {*rload: "nan" is not a finite number}

test sums-2.2 {a device the netlist lacks} -body {
    netlist::group_sums $simulated [netlist::groups [design]] {{rstray 1e-9}}
} -returnCodes error -match glob -result {*no instance rstray in the deck}

# rfmode rewrite

proc changed_lines {before after} {
    set changed {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    return $changed
}

test rfmode-1.1 {only the pair devices' cards change, on their last line} -body {
    changed_lines $cells [netlist::set_param $cells rrbuf_input {x0 x1 x2 x3} rfmode 1]
} -result {{+ w=6.5u l=4u pre_layout=0 rfmode=1} {X1 DN2 INP tn VSS sg13_hv_nmos w=6.5u l=4u pre_layout=0 rfmode=1} {X2 tp inp DP2 tp sg13_hv_pmos w=11u l=2u pre_layout=0 rfmode=1} {X3 DP1 INN tp tp sg13_hv_pmos w=11u l=2u rfmode=1 pre_layout=0}}

test rfmode-1.2 {read back, rfmode=1 on exactly the pairs found} -body {
    set names [lmap pair [netlist::pairs [design]] {lindex $pair 0}]
    set parsed [design [netlist::set_param $cells rrbuf_input $names rfmode 1]]
    set found {}
    dict for {cell definition} [dict get $parsed cells] {
        dict for {name record} [dict get $definition instances] {
            if {[dict exists $record params rfmode]} {
                lappend found $cell.$name=[dict get $record params rfmode]
            }
        }
    }
    set found
} -result {rrbuf_input.x0=1 rrbuf_input.x1=1 rrbuf_input.x2=1 rrbuf_input.x3=1}

test rfmode-1.3 {names and cell in another case} -body {
    changed_lines $cells [netlist::set_param $cells RRBUF_INPUT {X1} rfmode 1]
} -result {{X1 DN2 INP tn VSS sg13_hv_nmos w=6.5u l=4u pre_layout=0 rfmode=1}}

test rfmode-2.1 {a device the cell lacks} -body {
    netlist::set_param $cells rrbuf_input {x0 x9} rfmode 1
} -returnCodes error -match glob -result {*no instance x9 in rrbuf_input}

test rfmode-2.2 {a device of another cell} -body {
    netlist::set_param $cells rrbuf_input {xmb1} rfmode 1
} -returnCodes error -match glob -result {*no instance xmb1 in rrbuf_input}

test rfmode-2.3 {no device given} -body {
    netlist::set_param $cells rrbuf_input {} rfmode 1
} -returnCodes error -match glob -result {*no instance given*}

test rfmode-2.4 {no pair device to rewrite} -body {
    netlist::pairs [design [edited "X0 tn INN" "X0 tn VBN" "X1 DN2 INP" "X1 DN2 VBN" \
        "X2 tp inp" "X2 tp VBP" "X3 DP1 INN" "X3 DP1 VBP"]]
} -returnCodes error -match glob -result {*no pair device in rrbuf_input*}

cleanupTests
