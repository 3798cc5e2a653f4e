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

# Every deck runs in the bench's mode. Decks set lp=0 themselves, so the line is edited.
set lp [expr {[info exists env(SIGNOFF_LP)] ? $env(SIGNOFF_LP) : 0}]
if {![string is double -strict $lp] || ($lp != 0 && $lp != 1)} {
    error "model: SIGNOFF_LP is \"$lp\", not 0 or 1"
}
set lp [expr {int($lp)}]
set mode [dict create ".param lp=0" ".param lp=$lp"]
proc run {name source {edits {}}} {
    global mode
    deck::simulate $name $source [dict merge $mode $edits]
}

# The Miller run's operating point (mid common mode, OUT held by the
# openloop bench's servo) also gives gm and cgg of every pair device. The
# probes follow the names in miller.sp and miller.inc down to the kit's own
# device inside each transistor cell.
set design [netlist::read $env(SIGNOFF_NETLIST)]
set pairs [netlist::pairs $design]
set probes {}
foreach pair $pairs {
    lassign $pair name type cell
    set redirect [expr {[llength $probes] ? ">>" : ">"}]
    set device @n.xdut.xinput.$name.n$cell
    lappend probes "print $device\[gm\] $device\[cgg\] $redirect pair_op.txt"
}
set outputs [netlist::output_devices $design]
foreach device $outputs {
    lassign $device name type cell
    set redirect [expr {$name eq [lindex $outputs 0 0] ? ">" : ">>"}]
    lappend probes "print abs(@n.xdut.xout.$name.n$cell\[ids\]) $redirect output_op.txt"
}

# block runs
run gm benches/gm.sp [dict create ".param vcm_step=0.01" ".param vcm_step=0.05"]
run miller model/miller.sp \
    [dict create "* pair probes, filled in by benches/model.tcl from the netlist" [join $probes \n]]
run slew model/slew.sp
run swing benches/swing.sp
run offset model/offset.sp
run noise benches/noise.sp

# the transistors' openloop sweep and kick
run openloop benches/openloop.sp
set transistors [dict create]
set middle {}
foreach step [measure::sweep $folder openloop [expr {int(round($vdd / 0.05)) + 1}]] {
    lassign $step vcm table
    set freqs [dict get $table frequency]
    dict set transistors [format %.4f $vcm] \
        [measure::crossing_unity $freqs [dict get $table h.re] [dict get $table h.im]]
    set distance [expr {abs($vcm - $vdd / 2.0)}]
    if {$middle eq "" || $distance < [lindex $middle 0]} {
        set middle [list $distance [measure::signed_gain_db_at $freqs [dict get $table h.re] [dict get $table h.im] 1.0]]
    }
}
set gain_db [lindex $middle 1]
if {!($gain_db > 0.0)} {
    error "model: open-loop gain $gain_db dB at mid-supply"
}
# The kick at full power alone: in LP no row reads it, and it costs as much as the block runs
if {!$lp} {
    run kick benches/kick.sp
}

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

# OUT's own capacitance is taken as the Miller capacitance. The output node's own
# measure (own_pf, about 1.2 pF, with output_ms) is printed beside it, because with it
# the model settled a sampling kick near the rails up to 46 % earlier than the
# transistors, against 22 % to 42 % with the Miller capacitance (doc/failures.rst).
set node [params::output_node [measure::read_table output_z.txt] 10e-12 10e3 1e6 1e9]
dict set miller own_f [dict get $miller miller_f]

set slew [params::slew [measure::read_table slew_rise.txt] [measure::read_table slew_fall.txt] $grid]
set offsets [params::offset [measure::read_table offset.txt] $grid]

lassign [measure::swing_limits [measure::read_table swing.txt]] top bottom

set supply [lindex [dict get [measure::read_table miller_op.txt] idd] 0]

# class-AB quiescent current, the mean of the output devices' drain currents by type
set currents [dict create]
set probed [measure::read_values output_op.txt]
if {[llength $probed] != [llength $outputs]} {
    error "model: output_op.txt holds [llength $probed] currents for [llength $outputs] output devices"
}
foreach device $outputs value $probed {
    dict lappend currents [lindex $device 1] [lindex $value 1]
}
set quiescent [expr {([tcl::mathop::+ {*}[dict get $currents n]] + [tcl::mathop::+ {*}[dict get $currents p]]) / 2.0}]

# input noise: the white floor at 200 kHz and the flicker part at 1 kHz
lassign [params::noise [measure::read_table noise.txt] 2e5] white flicker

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

set scalars [dict merge $miller [dict create vdd $vdd top_v $top bottom_v $bottom supply_a $supply \
    gain_db $gain_db quiescent_a $quiescent white_v $white flicker_v $flicker]]
set rows {}
foreach row $gm vos $offsets currents $slew {
    lappend rows [list {*}$row $vos {*}$currents]
}
set modes {full lp}
set parameters [file join $folder [expr {$lp ? "rrbuf_lp.par" : "rrbuf.par"}]]
params::write $parameters "rrbuf model parameters at $env(SIGNOFF_CORNER) ($vdd V, [lindex $modes $lp] power),\
 from the model bench's block runs" $scalars $rows

# The model in the bench's mode. In LP its file serves as both, with LP asserted.
proc model_run {name bench arguments} {
    global root parameters lp vdd
    icarus $name [list -P $bench.PARAMETER_FILE="$parameters" -P $bench.PARAMETER_FILE_LP="$parameters" \
        -P $bench.LP_MODE=$lp -P $bench.SUPPLY=$vdd {*}$arguments \
        [file join $root model rrbuf.sv] [file join $root model $bench.sv]]
}

# open-loop tones at every common mode, the 1 kHz follower, and the kick
model_run model_ugf ugf_tb [list -P ugf_tb.OUTPUT_FILE="model_ugf.txt" \
    {*}[expr {$lp ? {-P ugf_tb.SETTLE_STEPS=4000 -P ugf_tb.WINDOW_STEPS=8000} : {}}]]
set model [compare::ugf_by_vcm [compare::read_response model_ugf.txt]]

# 5 ns steps keep the 4.5 ms record short; the 1 kHz loop gain does not see them
model_run model_thd thd_tb [list -P thd_tb.OUTPUT_FILE="model_thd.txt" -P thd_tb.STEP_NS=5.0]
set samples [compare::read_samples model_thd.txt]
set thd [compare::thd_db [dict get $samples out] 4]

if {!$lp} {
    model_run model_kick kick_tb [list -P kick_tb.OUTPUT_FILE="model_kick.txt"]

    # Kicks near the rails at 2.5 us and 8 us, then at mid-supply at 13.5 us and 16 us, both runs
    set kicks {rail {{2.5e-6 4.5e-6} {8e-6 10.5e-6}} middle {{13.5e-6 15.5e-6} {16e-6 18.5e-6}}}
    set settled [dict create]
    # The transistors' record must show each kick. The model's may not, where it resolved
    # no output pole (pole_hz 1e12): it then takes the kick back within its step.
    foreach {source path column require} {transistors kick.txt v(out) 1 model model_kick.txt out 0} {
        set table [measure::read_table $path]
        if {![dict exists $table $column]} {
            error "model: $path has no column $column"
        }
        dict for {place windows} $kicks {
            foreach window $windows {
                dict lappend settled $source.$place \
                    [compare::kick_settle [dict get $table time] [dict get $table $column] {*}$window $require]
            }
        }
    }
    set kick_error [compare::kick_error [dict get $settled transistors.rail] [dict get $settled model.rail]]
    set kick_middle_error [compare::kick_error [dict get $settled transistors.middle] [dict get $settled model.middle]]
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
measure::figure own_pf [expr {[dict get $node own_f] * 1e12}]
measure::figure output_ms [expr {[dict get $node output_s] * 1e3}]
measure::figure gain_db $gain_db
measure::figure quiescent_ua [expr {$quiescent * 1e6}]
measure::figure white_nv [expr {$white * 1e9}]
measure::figure flicker_nv [expr {$flicker * 1e9}]
if {!$lp} {
    measure::figure kick_settle_us [expr {[measure::worst_max [dict get $settled transistors.rail]] * 1e6}]
    measure::figure model_kick_settle_us [expr {[measure::worst_max [dict get $settled model.rail]] * 1e6}]
    measure::figure kick_err_pct $kick_error
    measure::figure kick_middle_settle_us [expr {[measure::worst_max [dict get $settled transistors.middle]] * 1e6}]
    measure::figure model_kick_middle_settle_us [expr {[measure::worst_max [dict get $settled model.middle]] * 1e6}]
    measure::figure kick_middle_err_pct $kick_middle_error
}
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
