# ------------------------------------------------------------------
# deck.tcl : ngspice decks for delay, slew, energy and leakage
# ------------------------------------------------------------------

namespace eval deck {
    # first input edge, and the longest internal time step, s
    variable start    1e-10
    variable max_step 5e-12

    # resting current and level are read this long before an edge, s
    variable guard    5e-12

    # The latch arc deck opens with the enable high, so that the
    # operating point is the transparent one, and closes it at opening
    # over the quick ramp, s. Its data edges are quick too. Data is set
    # lead s before the enable rises, because a change of data with the
    # enable low precharges SB or RB, which delays the next capture by
    # about 90 ps at ss if it comes 0.2 ns before the enable.
    variable opening  5e-11
    variable quick    2e-11
    variable lead     8e-10

    # The leakage settling run is judged only by the state it ends in,
    # so it takes longer steps than the 1 ps that its tran step implies.
    # Latch search runs take 10 ps steps, which found every setup, hold
    # and capture window of ag_ndetsaff as 5 ps steps did, but for one
    # ss setup entry, one bisection step (12 ps) lower.
    variable settle_step 2e-11
    variable search_step 1e-11
}

# port order of a subcircuit, from its .subckt line
proc deck::ports {netlist cell} {
    set text [regsub -all {\n\+} [files::read_text $netlist ports] " "]
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt"
            && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "ports: no .subckt $cell in $netlist"
}

# instance line of the cell, every port on the net of its own name
proc deck::instance {netlist cell} {
    return "xdut [ports $netlist $cell] $cell"
}

proc deck::supplies {} {
    return "vvdd VDD 0 {vdd}\nvvss VSS 0 0"
}

# slews, loads and settling time of a deck
proc deck::check_grid {caller slews loads settle} {
    foreach list {slews loads} {
        if {[llength [set $list]] == 0} {
            error "$caller: no $list"
        }
        foreach value [set $list] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$caller: $list holds '$value', not a positive number"
            }
        }
    }
    if {![string is double -strict $settle] || $settle <= 0} {
        error "$caller: settle '$settle' is not a positive number"
    }
}

# Lines of a grid deck up to its transient: title, models, sources,
# the cell with its load, and the .control loop over slews and loads,
# each point one transient from t1 to t3. Extra source lines go
# between the input and the cell.
proc deck::grid_head {title header netlist cell pin output slews loads settle {sources {}}} {
    variable start
    set settle_s [format %g [expr {$settle * 1e-9}]]
    set lines {}
    lappend lines "* $title"
    lappend lines $header
    lappend lines ".include $netlist"
    lappend lines ".param slew=[format %g [expr {[lindex $slews 0] * 1e-9}]] cload=[format %g [expr {[lindex $loads 0] * 1e-12}]]"
    lappend lines ".param ramp={slew/0.6} t1=$start t2={t1+ramp+$settle_s}"
    lappend lines [supplies]
    lappend lines "vin $pin 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)"
    lappend lines {*}$sources
    lappend lines [instance $netlist $cell]
    lappend lines "cload $output 0 {cload}"
    return $lines
}

# the .control lines that open a loop over slews and loads, with the
# thresholds of a corner's vdd
proc deck::loop_open {vdd slews loads} {
    set lines {}
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "let low = [expr {0.2 * $vdd}]"
    lappend lines "let mid = [expr {0.5 * $vdd}]"
    lappend lines "let high = [expr {0.8 * $vdd}]"
    lappend lines "foreach slew [lmap value $slews {format %g [expr {$value * 1e-9}]}]"
    lappend lines "foreach load [lmap value $loads {format %g [expr {$value * 1e-12}]}]"
    lappend lines "alterparam slew = \$slew"
    lappend lines "alterparam cload = \$load"
    lappend lines "reset"
    return $lines
}

# the .control loop that opens a grid deck, for a corner's vdd
proc deck::grid_loop {vdd slews loads settle} {
    variable start
    variable max_step
    set settle_s [format %g [expr {$settle * 1e-9}]]
    set lines [loop_open $vdd $slews $loads]
    lappend lines "let t1 = $start"
    lappend lines "let t2 = t1 + \$slew / 0.6 + $settle_s"
    lappend lines "let t3 = t2 + \$slew / 0.6 + $settle_s"
    lappend lines "let tstop = t3 + 1e-11"
    lappend lines "tran 1e-12 \$&tstop 0 $max_step"
    return $lines
}

# Lines that close a grid deck: charge into the input, the resting
# current and output level before each edge, and one result line of
# the named measures per point.
proc deck::grid_tail {output names} {
    variable guard
    set lines {}
    lappend lines "meas tran input_rise integ i(vin) from=\$&t1 to=\$&t2"
    lappend lines "meas tran input_fall integ i(vin) from=\$&t2 to=\$&t3"
    foreach time {t1 t2 t3} {
        lappend lines "let before = $time - $guard"
        lappend lines "meas tran rest_$time find i(vvdd) at=\$&before"
        lappend lines "meas tran level_$time find v($output) at=\$&before"
    }
    set fields "slew=\$slew load=\$load t1=\$&t1 t2=\$&t2 t3=\$&t3"
    foreach name [concat $names input_rise input_fall rest_t1 rest_t2 rest_t3 level_t1 level_t2 level_t3] {
        append fields " $name=\$&$name"
    }
    lappend lines "echo \"result point $fields\""
    lappend lines "end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return $lines
}

# ------------------------------------------------------------------
# delay, slew and energy over the grid
# ------------------------------------------------------------------

# One combinational arc, both input edges, over every slew (ns) and
# load (pF). The input rises at t1 and falls at t2; each half period
# is the ramp plus settle ns. Side inputs are held at their state.
proc deck::arc {args} {
    set options [dict create {*}$args]
    foreach key {cell corner header netlist pin output sense side slews loads settle} {
        if {![dict exists $options $key]} {
            error "arc: no $key given"
        }
    }
    dict with options {}
    if {$sense ni {positive_unate negative_unate}} {
        error "arc: sense '$sense' is not positive_unate or negative_unate"
    }
    check_grid arc $slews $loads $settle

    # output edge after the rising and the falling input
    if {$sense eq "positive_unate"} {
        lassign {rise fall} first second
    } else {
        lassign {fall rise} first second
    }

    set sources {}
    foreach {side_pin value} $side {
        lappend sources "vside_$side_pin $side_pin 0 [expr {$value ? "{vdd}" : 0}]"
    }
    set lines [grid_head "$cell $pin to $output at [dict get $corner name]" $header \
                   $netlist $cell $pin $output $slews $loads $settle $sources]
    lappend lines {*}[grid_loop [dict get $corner vdd] $slews $loads $settle]

    # delays and slews, each edge in its own half period
    foreach {edge input_edge from} [list $first rise t1 $second fall t2] {
        set output_from [expr {$edge eq "rise" ? "low" : "high"}]
        set output_to   [expr {$edge eq "rise" ? "high" : "low"}]
        lappend lines "meas tran delay_$edge trig v($pin) val=\$&mid $input_edge=1 targ v($output) val=\$&mid td=\$&$from $edge=1"
        lappend lines "meas tran transition_$edge trig v($output) val=\$&$output_from td=\$&$from $edge=1 targ v($output) val=\$&$output_to td=\$&$from $edge=1"
    }

    # charge from VDD in each half period
    foreach {edge from to} [list $first t1 t2 $second t2 t3] {
        lappend lines "meas tran charge_$edge integ i(vvdd) from=\$&$from to=\$&$to"
    }

    lappend lines {*}[grid_tail $output {delay_rise delay_fall transition_rise transition_fall charge_rise charge_fall}]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# pulse cells
# ------------------------------------------------------------------

# Both edges of a pulse cell's clock over every slew (ns) and load
# (pF), each after a clock that has rested. The cell's clock rests low,
# rises at t1 and falls at t2, and each edge gives one output pulse,
# whose rise and fall delays, transitions, peak and supply charge are
# measured within the half period that follows. A second copy of the
# cell in the same run, every net its own with the suffix _rested,
# has a clock that rests high and falls at t1, so that its pulse
# follows a falling edge from rest; its delays, transitions, peak and
# output levels before t1 and t2 are measured with the prefix rested_.
proc deck::pulse_arc {args} {
    variable guard
    set options [dict create {*}$args]
    foreach key {cell corner header netlist pin output slews loads settle} {
        if {![dict exists $options $key]} {
            error "pulse_arc: no $key given"
        }
    }
    dict with options {}
    check_grid pulse_arc $slews $loads $settle
    set ports [ports $netlist $cell]
    foreach port [list $pin $output VDD VSS] {
        if {$port ni $ports} {
            error "pulse_arc: $cell has no port $port"
        }
    }

    set lines [grid_head "$cell $pin to $output pulses at [dict get $corner name]" $header \
                   $netlist $cell $pin $output $slews $loads $settle]
    lappend lines "vin_rested ${pin}_rested 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd})"
    lappend lines "vvdd_rested VDD_rested 0 {vdd}" "vvss_rested VSS_rested 0 0"
    lappend lines "xrested [join [lmap port $ports {string cat $port _rested}]] $cell"
    lappend lines "cload_rested ${output}_rested 0 {cload}"
    lappend lines {*}[grid_loop [dict get $corner vdd] $slews $loads $settle]

    # one pulse in each half period
    set names {}
    foreach {prefix edge input_edge from to} {{} rising rise t1 t2 {} falling fall t2 t3 rested_ falling fall t1 t2} {
        set suffix [expr {$prefix eq "" ? "" : "_rested"}]
        set input v($pin$suffix)
        set probe v($output$suffix)
        set name $prefix$edge
        lappend lines "meas tran ${name}_delay_rise trig $input val=\$&mid $input_edge=1 targ $probe val=\$&mid td=\$&$from rise=1"
        lappend lines "meas tran ${name}_delay_fall trig $input val=\$&mid $input_edge=1 targ $probe val=\$&mid td=\$&$from fall=1"
        lappend lines "meas tran ${name}_transition_rise trig $probe val=\$&low td=\$&$from rise=1 targ $probe val=\$&high td=\$&$from rise=1"
        lappend lines "meas tran ${name}_transition_fall trig $probe val=\$&high td=\$&$from fall=1 targ $probe val=\$&low td=\$&$from fall=1"
        lappend lines "meas tran ${name}_peak max $probe from=\$&$from to=\$&$to"
        lappend names ${name}_delay_rise ${name}_delay_fall ${name}_transition_rise ${name}_transition_fall ${name}_peak
        if {$prefix eq ""} {
            lappend lines "meas tran ${name}_charge integ i(vvdd) from=\$&$from to=\$&$to"
            lappend names ${name}_charge
        }
    }
    foreach time {t1 t2} {
        lappend lines "let before = $time - $guard"
        lappend lines "meas tran rested_level_$time find v(${output}_rested) at=\$&before"
        lappend names rested_level_$time
    }

    lappend lines {*}[grid_tail $output $names]
    return [join $lines \n]\n
}

# One clock phase of each given width (ns, 50 % to 50 %) per
# transient, at one slew (ns) and load (pF). The phase is high or low,
# and the clock rests at the other level before t1 and after the
# phase. Each transient writes time, clock and output to widthN.txt.
proc deck::pulse_width {args} {
    variable start
    variable max_step
    set options [dict create {*}$args]
    foreach key {cell corner header netlist pin output slew load phase widths settle} {
        if {![dict exists $options $key]} {
            error "pulse_width: no $key given"
        }
    }
    dict with options {}
    check_grid pulse_width [list $slew] [list $load] $settle
    if {$phase ni {high low}} {
        error "pulse_width: phase '$phase' is not high or low"
    }
    if {[llength $widths] == 0} {
        error "pulse_width: no widths"
    }
    set ramp [expr {$slew / 0.6}]
    foreach width $widths {
        if {![string is double -strict $width] || $width <= $ramp} {
            error "pulse_width: width '$width' is not a number above the ramp, $ramp ns"
        }
    }
    if {$phase eq "high"} {
        lassign {0 "{vdd}"} rest active
    } else {
        lassign {"{vdd}" 0} rest active
    }

    set lines {}
    lappend lines "* $cell $pin $phase phase at [dict get $corner name]"
    lappend lines $header
    lappend lines ".include $netlist"
    lappend lines ".param width=[format %.9g [expr {[lindex $widths 0] * 1e-9}]]"
    lappend lines ".param ramp=[format %g [expr {$ramp * 1e-9}]] t1=$start"
    lappend lines [supplies]
    lappend lines "vin $pin 0 pwl(0 $rest {t1} $rest {t1+ramp} $active {t1+width} $active {t1+width+ramp} $rest)"
    lappend lines [instance $netlist $cell]
    lappend lines "cload $output 0 [format %g [expr {$load * 1e-12}]]"

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    set index 0
    foreach width $widths {
        set stop [expr {($start + 1e-9 * ($width + $ramp + $settle))}]
        lappend lines "alterparam width = [format %.9g [expr {$width * 1e-9}]]"
        lappend lines "reset"
        lappend lines "tran 1e-12 [format %g $stop] 0 $max_step"
        lappend lines "wrdata width$index.txt v($pin) v($output)"
        lappend lines "echo \"result width index=$index width=[format %.9g [expr {$width * 1e-9}]]\""
        incr index
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# latches
# ------------------------------------------------------------------

# The enable edge to the output of a latch, over every enable slew
# (ns) and load (pF). The data pin is set with the enable low, and the
# enable then rises at t1 (the output rises) and at t3 (it falls), each
# time staying high for the ramp plus settle ns. Energy, resting
# current and levels are read as for a combinational arc, and the
# enable's charge over its rise at t1 and its fall after t2.
proc deck::latch_arc {args} {
    variable start
    variable max_step
    variable guard
    variable opening
    variable quick
    variable lead
    set options [dict create {*}$args]
    foreach key {cell corner header netlist enable data output slews loads settle} {
        if {![dict exists $options $key]} {
            error "latch_arc: no $key given"
        }
    }
    dict with options {}
    check_grid latch_arc $slews $loads $settle
    set vdd [dict get $corner vdd]
    set settle_s [format %g [expr {$settle * 1e-9}]]
    set close [expr {$opening + $quick}]
    set t1 [format %g [expr {$start + $lead}]]

    # sources and cell
    set lines {}
    lappend lines "* $cell $enable to $output at [dict get $corner name]"
    lappend lines $header
    lappend lines ".include $netlist"
    lappend lines ".param slew=[format %g [expr {[lindex $slews 0] * 1e-9}]] cload=[format %g [expr {[lindex $loads 0] * 1e-12}]]"
    lappend lines ".param ramp={slew/0.6} t1=$t1 t2={t1+ramp+$settle_s} t3={t2+ramp+$t1}"
    lappend lines [supplies]
    lappend lines "venable $enable 0 pwl(0 {vdd} $opening {vdd} $close 0 {t1} 0 {t1+ramp} {vdd}\
                   {t2} {vdd} {t2+ramp} 0 {t3} 0 {t3+ramp} {vdd})"
    lappend lines "vdata $data 0 pwl(0 0 $start 0 [expr {$start + $quick}] {vdd}\
                   {t2+ramp+$start} {vdd} {t2+ramp+[expr {$start + $quick}]} 0)"
    lappend lines [instance $netlist $cell]
    lappend lines "cload $output 0 {cload}"

    # loop over the grid
    lappend lines {*}[loop_open $vdd $slews $loads]
    lappend lines "let t1 = $t1"
    lappend lines "let t2 = t1 + \$slew / 0.6 + $settle_s"
    lappend lines "let low_from = t2 + \$slew / 0.6"
    lappend lines "let t3 = low_from + $t1"
    lappend lines "let t4 = t3 + \$slew / 0.6 + $settle_s"
    lappend lines "let tstop = t4 + 1e-11"
    lappend lines "tran 1e-12 \$&tstop 0 $max_step"

    # output edges after each enable rise
    lappend lines "meas tran delay_rise trig v($enable) val=\$&mid td=\$&t1 rise=1 targ v($output) val=\$&mid td=\$&t1 rise=1"
    lappend lines "meas tran delay_fall trig v($enable) val=\$&mid td=\$&t3 rise=1 targ v($output) val=\$&mid td=\$&t3 fall=1"
    lappend lines "meas tran transition_rise trig v($output) val=\$&low td=\$&t1 rise=1 targ v($output) val=\$&high td=\$&t1 rise=1"
    lappend lines "meas tran transition_fall trig v($output) val=\$&high td=\$&t3 fall=1 targ v($output) val=\$&low td=\$&t3 fall=1"

    # charge from VDD and into the enable
    lappend lines "meas tran charge_rise integ i(vvdd) from=\$&t1 to=\$&t2"
    lappend lines "meas tran charge_fall integ i(vvdd) from=\$&t3 to=\$&t4"
    lappend lines "let enable_low = low_from + $start"
    lappend lines "meas tran input_rise integ i(venable) from=\$&t1 to=\$&t2"
    lappend lines "meas tran input_fall integ i(venable) from=\$&t2 to=\$&enable_low"

    # resting current and output level before each edge
    foreach time {t1 t2 t3 t4} {
        lappend lines "let before = $time - $guard"
        lappend lines "meas tran rest_$time find i(vvdd) at=\$&before"
        lappend lines "meas tran level_$time find v($output) at=\$&before"
    }
    set fields "slew=\$slew load=\$load"
    foreach name {t1 t2 t3 t4} {
        append fields " $name=\$&$name"
    }
    foreach name {delay_rise delay_fall transition_rise transition_fall charge_rise charge_fall
                  input_rise input_fall rest_t1 rest_t2 rest_t3 rest_t4 level_t1 level_t2 level_t3 level_t4} {
        append fields " $name=\$&$name"
    }
    lappend lines "echo \"result point $fields\""
    lappend lines "end" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Transients of a latch search, one per try, each writing time, enable
# and output to tryN.txt. Every try starts from the operating point of
# a closed latch, held by .nodeset voltages (node to V, a node inside
# the cell named as xdut.NODE), with data at its first level. The
# enable then pulses in the given shape and data moves through its
# other levels (two or three in all). A try is a dict of times (s):
# the enable's 50 % rise and fall and the start of each data ramp
# (data_set, where there are three levels, then data_start), with the
# scale of the shape.
proc deck::latch_tries {args} {
    variable search_step
    set options [dict create {*}$args]
    foreach key {cell corner header netlist enable data output load levels nodeset tries shape title} {
        if {![dict exists $options $key]} {
            error "latch_tries: no $key given"
        }
    }
    dict with options {}
    if {![string is double -strict $load] || $load <= 0} {
        error "latch_tries: load '$load' is not a positive number"
    }
    if {[llength $tries] == 0} {
        error "latch_tries: no tries"
    }
    set rise_points [dict get $shape rise]
    set fall_points [dict get $shape fall]
    set names {rise fall scale data_start data_ramp}
    switch -- [llength $levels] {
        2 {}
        3 { lappend names data_set }
        default { error "latch_tries: levels '$levels' are not two or three data levels" }
    }
    foreach try $tries {
        foreach key [concat index value stop $names] {
            if {![dict exists $try $key] || ![string is double -strict [dict get $try $key]]} {
                error "latch_tries: a try has no number $key"
            }
        }
        dict with try {
            set ordered [expr {$scale > 0 && $rise + $scale * [lindex $rise_points 0 0] * 1e-9 > 0
                               && $fall + $scale * [lindex $fall_points 0 0] * 1e-9 > 0 && $fall > $rise
                               && $data_start > 0 && $stop > $fall + $scale * [lindex $fall_points end 0] * 1e-9}]
            if {"data_set" in $names} {
                set ordered [expr {$ordered && $data_set > 0 && $data_start > $data_set + $data_ramp}]
            }
        }
        if {!$ordered} {
            error "latch_tries: try [dict get $try index] has its edges out of order"
        }
    }
    set vdd [dict get $corner vdd]

    set lines {}
    lappend lines "* $cell $title at [dict get $corner name]"
    lappend lines $header
    lappend lines ".include $netlist"
    lappend lines ".param [join [lmap key $names {format %s=%.9g $key [dict get [lindex $tries 0] $key]}]]"
    lappend lines [supplies]

    # The enable is the lower of its rising and its falling part, each
    # scaled about its own 50 % point, so edges too slow for the width
    # cut the peak as a real pulse would.
    foreach {node origin points start} [list enable_rise rise $rise_points 0 enable_fall fall $fall_points \
                                            [lindex $fall_points 0 1]] {
        set pwl [list 0 [format %.6g [expr {$start * $vdd}]]]
        foreach point $points {
            lassign $point time level
            lappend pwl "{$origin+scale*[format %.6e [expr {$time * 1e-9}]]}" [format %.6g [expr {$level * $vdd}]]
        }
        lappend lines "v$node $node 0 pwl([join $pwl])"
    }
    lappend lines "benable $enable 0 v=min(v(enable_rise),v(enable_fall))"
    set pwl [list 0 [lindex $levels 0]]
    if {[llength $levels] == 3} {
        lappend pwl {{data_set}} [lindex $levels 0] {{data_set+data_ramp}} [lindex $levels 1]
    }
    lappend pwl {{data_start}} [lindex $levels end-1] {{data_start+data_ramp}} [lindex $levels end]
    lappend lines "vdata $data 0 pwl([join $pwl])"
    lappend lines [instance $netlist $cell]
    lappend lines "cload $output 0 [format %g [expr {$load * 1e-12}]]"
    lappend lines ".nodeset [join [lmap {node volts} $nodeset {format v(%s)=%g $node $volts}]]"

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    foreach try $tries {
        foreach key $names {
            lappend lines "alterparam $key = [format %.9g [dict get $try $key]]"
        }
        lappend lines "reset"
        lappend lines "tran 1e-12 [format %.9g [dict get $try stop]] 0 $search_step"
        lappend lines "wrdata try[dict get $try index].txt v($enable) v($output)"
        lappend lines "echo \"result try index=[dict get $try index] value=[format %.9g [dict get $try value]]\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# leakage states
# ------------------------------------------------------------------

# Each state is one subcircuit instance with its own supplies and
# inputs. The transient deck settles every state and writes the end
# voltages, which the operating point deck reads as .nodeset lines. A
# state's waves, where given, drive its inputs in the transient in
# place of their levels (pin to pwl text).
proc deck::leakage_states {cell netlist states {waves {}}} {
    set lines {}
    set index 0
    foreach state $states {
        set wave [lindex $waves $index]
        lappend lines ".subckt state$index"
        lappend lines [supplies]
        foreach {pin value} $state {
            if {[dict exists $wave $pin]} {
                lappend lines "vin_$pin $pin 0 pwl([dict get $wave $pin])"
            } else {
                lappend lines "vin_$pin $pin 0 [expr {$value ? "{vdd}" : 0}]"
            }
        }
        lappend lines [instance $netlist $cell]
        lappend lines ".ends"
        lappend lines "xstate$index state$index"
        incr index
    }
    return [join $lines \n]
}

proc deck::leakage_settle {cell corner header netlist states {waves {}}} {
    variable settle_step
    set lines [list "* $cell leakage states, settling at [dict get $corner name]" \
                   $header ".include $netlist" \
                   [leakage_states $cell $netlist $states $waves]]
    lappend lines ".control" "set num_threads=1" "tran 1e-12 2e-9 0 $settle_step" \
        "wrnodev nodes.txt" ".endc" ".end"
    return [join $lines \n]\n
}

# Operating point from the settled voltages. Power is that of every
# source; the nodes given are printed for the rail check, a port on
# the state's own net and any other node inside the cell.
proc deck::leakage_op {cell corner header netlist states nodes} {
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    set lines [list "* $cell leakage states at [dict get $corner name]" \
                   $header ".include $netlist" \
                   [leakage_states $cell $netlist $states] \
                   ".include nodeset.txt"]
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach state $states {
        set terms [list "$vdd * i(v.xstate$index.vvdd)"]
        foreach {pin value} $state {
            lappend terms "[expr {$value ? $vdd : 0}] * i(v.xstate$index.vin_$pin)"
        }
        lappend lines "let power$index = -([join $terms { + }])"
        set fields "power=\$&power$index"
        foreach node $nodes {
            set probe [expr {$node in $ports ? "xstate$index.$node" : "xstate$index.xdut.$node"}]
            lappend lines "let node_${node}_$index = v($probe)"
            append fields " node_$node=\$&node_${node}_$index"
        }
        lappend lines "echo \"result state$index $fields\""
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}
