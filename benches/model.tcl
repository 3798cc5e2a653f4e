# model bench: block runs at this corner, the model's parameters, the model in
# Icarus, and the openloop sweep on the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]
source [file join $root model compare.tcl]
source [file join $root benches deck.tcl]
source [file join $root benches netlist.tcl]

deck::setup model
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

proc icarus {name arguments} {
    global folder
    set binary [file join $folder $name]
    if {[catch {exec iverilog -g2012 -o $binary {*}$arguments >& [file join $folder $name.build.log]} message]} {
        error "model: iverilog for $name failed: $message"
    }
    if {[catch {exec vvp -n $binary >& [file join $folder $name.log]} message]} {
        error "model: $name failed: $message"
    }
}

cd $folder

# The Miller run's operating point (mid common mode, OUT held by the
# openloop bench's servo) also gives gm and cgg of every pair device. The
# probes follow the names in miller.sp and miller.inc down to the kit's own
# device inside each transistor cell.
set pairs [netlist::pairs [netlist::read $env(SIGNOFF_NETLIST)]]
set probes {}
foreach pair $pairs {
    lassign $pair name type cell
    set redirect [expr {[llength $probes] ? ">>" : ">"}]
    set device @n.xdut.xinput.$name.n$cell
    lappend probes "print $device\[gm\] $device\[cgg\] $redirect pair_op.txt"
}

# block runs
deck::simulate gm benches/gm.sp [dict create ".param vcm_step=0.01" ".param vcm_step=0.05"]
deck::simulate miller model/miller.sp \
    [dict create "* pair probes, filled in by benches/model.tcl from the netlist" [join $probes \n]]
deck::simulate slew model/slew.sp
deck::simulate swing benches/swing.sp
deck::simulate offset model/offset.sp

# parameters
set gm [params::gm_table [file join $folder gm.txt] $vdd 0.05]
set grid [lmap row $gm {lindex $row 0}]
set pi [expr {acos(-1.0)}]
set totals [lmap row $gm {expr {[lindex $row 1] + [lindex $row 2]}}]
set miller_table [measure::read_table miller_both.txt]
set low_hz 1e5
set reference_hz [expr {sqrt([measure::worst_min $totals] * [measure::worst_max $totals]) \
    / (2.0 * $pi * [params::miller_capacitance $miller_table $low_hz])}]
set miller [params::miller $miller_table $low_hz $reference_hz]

set slew [params::slew [measure::read_table slew_rise.txt] [measure::read_table slew_fall.txt] $grid]
set offsets [params::offset [measure::read_table offset.txt] $grid]

lassign [measure::swing_limits [measure::read_table swing.txt]] top bottom

set supply [lindex [dict get [measure::read_table miller_op.txt] idd] 0]

# pair fT, least of each type
set probed [dict create]
foreach pair [measure::read_values pair_op.txt] {
    lassign $pair probe value
    if {![regexp {^@n\.xdut\.xinput\.([^.]+)\.[^\[]+\[(gm|cgg)\]$} $probe -> name quantity]} {
        error "model: pair_op.txt: unexpected vector $probe"
    }
    dict set probed $name $quantity $value
}
set values [dict map {name quantities} $probed {
    foreach quantity {gm cgg} {
        if {![dict exists $quantities $quantity]} {
            error "model: pair_op.txt: no $quantity for $name"
        }
    }
    list [dict get $quantities gm] [dict get $quantities cgg]
}]
set transit [measure::least_transit $pairs $values]
foreach type {n p} {
    if {![dict exists $transit $type]} {
        error "model: no $type-type pair device in the netlist"
    }
}

# bottom mirror: current into DP1 reaches OUT through the mirror, into DP2 directly
set mirror_input [measure::read_table mirror_dp1.txt]
set mirror_output [measure::read_table mirror_dp2.txt]
if {[dict get $mirror_input frequency] ne [dict get $mirror_output frequency]} {
    error "model: the two mirror runs have different frequencies"
}
set mirror_pole [measure::mirror_pole [dict get $mirror_input frequency] \
    [dict get $mirror_input z.re] [dict get $mirror_input z.im] \
    [dict get $mirror_output z.re] [dict get $mirror_output z.im]]

set scalars [dict merge $miller [dict create vdd $vdd top_v $top bottom_v $bottom supply_a $supply]]
set rows {}
foreach row $gm vos $offsets currents $slew {
    lappend rows [list {*}$row $vos {*}$currents]
}
set parameters [file join $folder rrbuf.par]
params::write $parameters "rrbuf model parameters at $env(SIGNOFF_CORNER) ($vdd V), from the model bench's block runs" \
    $scalars $rows

# the model: open-loop tones at every common mode, then the 1 kHz follower
icarus model_ugf [list -P ugf_tb.PARAMETER_FILE="$parameters" -P ugf_tb.OUTPUT_FILE="model_ugf.txt" \
    -P ugf_tb.SUPPLY=$vdd [file join $root model rrbuf.sv] [file join $root model ugf_tb.sv]]
set model [compare::ugf_by_vcm [compare::read_response model_ugf.txt]]

# 5 ns steps keep the 4.5 ms record short; the 1 kHz loop gain does not see them
icarus model_thd [list -P thd_tb.PARAMETER_FILE="$parameters" -P thd_tb.OUTPUT_FILE="model_thd.txt" \
    -P thd_tb.SUPPLY=$vdd -P thd_tb.STEP_NS=5.0 [file join $root model rrbuf.sv] [file join $root model thd_tb.sv]]
set samples [compare::read_samples model_thd.txt]
set thd [compare::thd_db [dict get $samples out] 4]

# the transistors' openloop sweep
deck::simulate openloop benches/openloop.sp
set transistors [dict create]
foreach step [measure::sweep $folder openloop [expr {int(round($vdd / 0.05)) + 1}]] {
    lassign $step vcm table
    dict set transistors [format %.4f $vcm] \
        [measure::crossing_unity [dict get $table frequency] [dict get $table h.re] [dict get $table h.im]]
}

lassign [compare::largest_error $transistors $model] error where
set lines [list "vcm ugf_transistors ugf_model"]
foreach vcm [lsort -real [dict keys $transistors]] {
    lappend lines [format "%s %.6e %.6e" $vcm [dict get $transistors $vcm] [dict get $model $vcm]]
}
set channel [open model_vs_transistors.txt w]
puts $channel [join $lines \n]
close $channel

set ugfs [dict values $model]
measure::figure ugf_err_pct $error
measure::figure ugf_err_vcm $where
measure::figure ugf_min_mhz [expr {[measure::worst_min $ugfs] / 1e6}]
measure::figure ugf_max_mhz [expr {[measure::worst_max $ugfs] / 1e6}]
measure::figure thd_db $thd
measure::figure miller_pf [expr {[dict get $miller miller_f] * 1e12}]
measure::figure pole_mhz [expr {[dict get $miller pole_hz] / 1e6}]
measure::figure delay_ns [expr {[dict get $miller delay_s] * 1e9}]
measure::figure slew_min_ua [expr {[measure::worst_min [concat {*}$slew]] * 1e6}]

# pair fT and the mirror pole against the transistors' largest UGF
set ugf_largest [measure::worst_max [dict values $transistors]]
set transit_min [measure::worst_min [dict values $transit]]
measure::figure ft_n_mhz [expr {[dict get $transit n] / 1e6}]
measure::figure ft_p_mhz [expr {[dict get $transit p] / 1e6}]
measure::figure ft_min_mhz [expr {$transit_min / 1e6}]
measure::figure ft_ratio [expr {$transit_min / $ugf_largest}]
measure::figure mirror_pole_mhz [expr {$mirror_pole / 1e6}]
measure::figure mirror_pole_ratio [expr {$mirror_pole / $ugf_largest}]
