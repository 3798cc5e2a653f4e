# model bench: block runs at this corner, the model's parameters, the model in
# Icarus, and the openloop sweep on the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]
source [file join $root model compare.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set netlist [measure::read_text $env(SIGNOFF_NETLIST)]

# A deck as signoff would run it: the corner's header and cells, the leaf
# includes that the netlist already holds dropped, other includes from the
# project root, and the edits (whole lines) applied.
proc prepare {name source {edits {}}} {
    global root env netlist folder
    set lines [split [measure::read_text [file join $root $source]] \n]
    set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {[regexp {^spice/(rrbuf_\w+)\.spice$} $path -> cell]} {
                if {![regexp -line "^\\.subckt\\s+$cell\\s" $netlist]} {
                    error "model: $source includes $path, which the netlist does not hold"
                }
                continue
            }
            set line ".include [file join $root $path]"
        }
        if {[dict exists $edits $line]} {
            set original $line
            set line [dict get $edits $original]
            dict unset edits $original
        }
        lappend deck $line
    }
    if {[dict size $edits]} {
        error "model: $source has no line \"[lindex [dict keys $edits] 0]\""
    }
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# One ngspice run in the bench folder; its exit status and its log must be clean.
proc simulate {name source {edits {}}} {
    global folder
    set deck [prepare $name $source $edits]
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr ngspice -b $deck -o $log >& [file join $folder $name.out]} message]
    if {$status} {
        error "model: ngspice on $source failed: $message"
    }
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp -nocase {\m(error|aborted|too small|singular)\M} $line]} {
            error "model: $source: $line"
        }
    }
}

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

# block runs
simulate gm benches/gm.sp [dict create ".param vcm_step=0.01" ".param vcm_step=0.05"]
simulate miller model/miller.sp
simulate slew model/slew.sp
simulate swing benches/swing.sp
simulate offset model/offset.sp

# parameters
set gm [params::gm_table $folder]
set grid [lmap row $gm {lindex $row 0}]
if {abs([lindex $grid 0]) > 1e-6 || abs([lindex $grid end] - $vdd) > 1e-6} {
    error "model: the gm sweep runs from [lindex $grid 0] V to [lindex $grid end] V, not rail to rail"
}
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
simulate openloop benches/openloop.sp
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
