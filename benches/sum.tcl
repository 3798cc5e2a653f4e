# sum figures: transimpedance from the folding nodes into VGP and VGN at 1 Hz
source [file join [file dirname [info script]] measure.tcl]

# A gain in dB re 1 Ohm with its sign, back to MOhm
proc megohms {table name path} {
    set freqs [measure::column $table frequency $path]
    set db [measure::signed_gain_db_at $freqs [measure::column $table $name.re $path] \
        [measure::column $table $name.im $path] 1.0]
    set sign [expr {$db < 0.0 ? -1.0 : 1.0}]
    expr {$sign * pow(10.0, abs($db) / 20.0) / 1e6}
}

set path [file join $env(SIGNOFF_DIR) sum.txt]
set table [measure::read_table $path]
set vgp [megohms $table zp $path]
set vgn [megohms $table zn $path]
set freqs [measure::column $table frequency $path]
set out_gain [measure::signed_gain_db_at $freqs [measure::column $table aout.re $path] \
    [measure::column $table aout.im $path] 1.0]

measure::figure zt_vgp_mohm $vgp
measure::figure zt_vgn_mohm $vgn
measure::figure zt_min_mohm [measure::worst_min [list $vgp $vgn]]
measure::figure out_gain_db $out_gain
