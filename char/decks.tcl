# ============================================================================
# decks.tcl    ngspice decks for arcs and leakage
# ============================================================================

namespace eval decks {
    # input edge starts here, after the DC operating point
    variable start       100e-12
    # settling time after the ramp: fixed part and per farad of load
    variable settle      1e-9
    variable settle_per  3e4
    # print step: a share of the ramp, at least least_step; longest time
    # step: the print step or load_step times the load, whichever is
    # longer; breakpoints along the input ramp
    variable least_step    1e-12
    variable ramp_steps    200
    variable load_step     100
    variable ramp_segments 10
    # share of the supply within which the output must end
    variable settled     0.01
    # closing window over which end currents are averaged
    variable tail        200e-12
}

# Node name of a port in the deck: the port's own name.
proc decks::instance {cell ports} {
    return "xdut [join $ports { }] $cell"
}

# Supply and side-input sources for a vector of constant inputs.
proc decks::supplies {powers grounds} {
    set lines {}
    foreach pin $powers {
        lappend lines "v[string tolower $pin] $pin 0 {vdd}"
    }
    foreach pin $grounds {
        lappend lines "v[string tolower $pin] $pin 0 0"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Arc deck
# ----------------------------------------------------------------------------

# One deck for one arc, input edge and side state. The .control loop
# sweeps every slew and load, and each point prints one line:
#   point SLEW LOAD DELAY TRANSITION QVDD QVSS QIN I0VDD I0VSS I0IN
#         I1VDD I1VSS I1IN VEND TSTOP
# with charges integrated over the whole run, and currents before the
# edge (I0) and at the end (I1).
#
# The time step grows with the load, as in the event decks, so a heavy
# load is not run at the step of a fast ramp. Two things keep the charges
# as they were at the ramp's own step. The ramp is drawn through
# ramp_segments collinear points, whose breakpoints bound the steps while
# the input moves. The charges are trapezoidal sums over the time points,
# because meas integ drifts from them by up to 0.2 % of the load's charge
# at such steps, which is several per cent of an internal energy.
proc decks::arc {job} {
    variable start
    variable settle
    variable settle_per
    variable least_step
    variable ramp_steps
    variable load_step
    variable ramp_segments
    variable tail

    dict with job {}
    set out [expr {$output_edge eq "rise" ? "rise" : "fall"}]
    set half  [expr {$vdd * 0.5}]
    set low   [expr {$vdd * 0.2}]
    set high  [expr {$vdd * 0.8}]
    set node  [string tolower $pin]
    set load_node [string tolower $output]
    set power [string tolower [lindex $powers 0]]
    set ground [string tolower [lindex $grounds 0]]

    set lines {}
    lappend lines "* $cell $pin $input_edge to $output $output_edge, side [side_text $side], $corner"
    lappend lines ".include \"$header\""
    lappend lines ".include \"$netlist\""
    lappend lines ""
    lappend lines ".param slew=[lindex $slews 0] load=[lindex $loads 0]"
    lappend lines ".param ramp='slew/0.6'"
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $powers $grounds]
    set points [list 0 [expr {$input_edge eq "rise" ? 0 : "{vdd}"}]]
    for {set k 0} {$k <= $ramp_segments} {incr k} {
        set share [expr {$input_edge eq "rise" ? $k : $ramp_segments - $k}]
        lappend points "'$start+$k*ramp/$ramp_segments'" "'$share*vdd/$ramp_segments'"
    }
    lappend lines "v$node $pin 0 pwl([join $points { }])"
    dict for {name value} $side {
        lappend lines "v[string tolower $name] $name 0 [expr {$value ? "{vdd}" : 0}]"
    }
    lappend lines "cload $output 0 {load}"
    lappend lines ""

    # Slew thresholds are 20 % and 80 %, so the straight ramp runs for
    # slew / 0.6 from rail to rail.
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save v($node) v($load_node) i(v$power) i(v$ground) i(v$node)"
    lappend lines "foreach slew [join $slews { }]"
    lappend lines "  foreach load [join $loads { }]"
    lappend lines "    alterparam slew = \$slew"
    lappend lines "    alterparam load = \$load"
    lappend lines "    reset"
    lappend lines "    let ramp = \$slew / 0.6"
    lappend lines "    let tstop = $start + ramp + $settle + $settle_per * \$load"
    lappend lines "    let tstep = ramp / $ramp_steps"
    lappend lines "    if tstep < $least_step"
    lappend lines "      let tstep = $least_step"
    lappend lines "    end"
    lappend lines "    let tmax = $load_step * \$load"
    lappend lines "    if tmax < tstep"
    lappend lines "      let tmax = tstep"
    lappend lines "    end"
    lappend lines "    tran \$&tstep \$&tstop 0 \$&tmax"
    lappend lines "    meas tran delay trig v($node) val=$half $input_edge=1 targ v($load_node) val=$half $out=1"
    if {$out eq "rise"} {
        lappend lines "    meas tran transition trig v($load_node) val=$low rise=1 targ v($load_node) val=$high rise=1"
    } else {
        lappend lines "    meas tran transition trig v($load_node) val=$high fall=1 targ v($load_node) val=$low fall=1"
    }
    lappend lines "    let last = length(time) - 1"
    lappend lines "    let interval = time\[1,last\] - time\[0,last-1\]"
    foreach {name source} [list qvdd v$power qvss v$ground qin v$node] {
        lappend lines "    let current = i($source)"
        lappend lines "    let $name = mean(interval * (current\[1,last\] + current\[0,last-1\])) * last / 2"
    }
    # Currents are averaged, not sampled, because trapezoidal integration
    # leaves a step-to-step ringing on supply currents.
    set early [expr {$start * 0.1}]
    set late  [expr {$start * 0.9}]
    lappend lines "    let tail = tstop - $tail"
    lappend lines "    meas tran i0vdd avg i(v$power) from=$early to=$late"
    lappend lines "    meas tran i0vss avg i(v$ground) from=$early to=$late"
    lappend lines "    meas tran i0in avg i(v$node) from=$early to=$late"
    lappend lines "    meas tran i1vdd avg i(v$power) from=\$&tail to=\$&tstop"
    lappend lines "    meas tran i1vss avg i(v$ground) from=\$&tail to=\$&tstop"
    lappend lines "    meas tran i1in avg i(v$node) from=\$&tail to=\$&tstop"
    lappend lines "    let vend = v($load_node)\[last\]"
    lappend lines "    echo \"point \$slew \$load \$&delay \$&transition \$&qvdd \$&qvss \$&qin\
\$&i0vdd \$&i0vss \$&i0in \$&i1vdd \$&i1vss \$&i1in \$&vend \$&tstop\""
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc decks::side_text {side} {
    if {[dict size $side] == 0} {
        return none
    }
    set parts {}
    dict for {name value} $side {
        lappend parts "$name=$value"
    }
    return [join $parts { }]
}

# ----------------------------------------------------------------------------
# Leakage deck
# ----------------------------------------------------------------------------

# One operating point per input vector. Each prints
#   state BITS POWER
# with the power, in W, that every source delivers to the cell.
proc decks::leakage {job} {
    dict with job {}
    set lines {}
    lappend lines "* $cell leakage in every input state, $corner"
    lappend lines ".include \"$header\""
    lappend lines ".include \"$netlist\""
    lappend lines ""
    lappend lines [instance $cell $ports]
    lappend lines {*}[supplies $powers $grounds]
    foreach pin $inputs {
        lappend lines "v[string tolower $pin] $pin 0 0"
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    set sources [concat $powers $inputs]
    set terms {}
    foreach pin $sources {
        set node [string tolower $pin]
        lappend terms "v($node) * i(v$node)"
    }
    foreach vector $vectors {
        set bits ""
        dict for {pin value} $vector {
            set volts [expr {$value ? $vdd : 0}]
            lappend lines "alter v[string tolower $pin] dc = $volts"
            append bits $value
        }
        lappend lines "op"
        lappend lines "let power = -([join $terms { + }])"
        if {$bits eq ""} {
            set bits -
        }
        lappend lines "echo \"state $bits \$&power\""
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Flip-flop stimulus
# ----------------------------------------------------------------------------

namespace eval decks {
    # edges that set up a flip-flop deck: slew, and times at 50 % (s);
    # at ss the extracted fuv_dfrbp_1 took 0.17 ns from release to a
    # master that follows D, and 0.41 ns from capture to Q within 1 %
    variable quick        50e-12
    variable release      0.05e-9
    variable capture      0.45e-9
    variable reopen       0.95e-9
    variable arrange      1.15e-9
    # no measured edge starts before ready
    variable ready        1.5e-9
    # settling after the last edge of a probe and of an undecided trial
    variable trial_settle 1.5e-9
    # event decks: wait before the edge and longest time step, each a
    # fixed part and a part per farad of load
    variable wait_per     30e3
    variable event_step   5e-12
    variable step_per     100
    # longest time step of a trial and of a quiet run
    variable trial_step   20e-12
    # share of the supply within which a trial's outputs must end
    variable resolved     0.1
    # end and longest step of a leakage run
    variable leakage_stop 1e-3
    variable leakage_step 1e-5
}

# A PWL time point: a number, or an expression in deck parameters.
proc decks::time_text {expression} {
    if {[string is double -strict $expression]} {
        return [format %.9g $expression]
    }
    return "'$expression'"
}

proc decks::volts {level} {
    return [expr {$level ? "{vdd}" : 0}]
}

# Edges that leave the flip-flop storing stored with its inputs at the
# levels of before. The clear pin starts asserted and is released, then
# the clock captures stored, so that no deck leans on an initial
# condition of the latch nodes. Returns a dict from each input to its
# level at time 0 and its edges, each {time ramp} at 50 %.
proc decks::arrange {ff stored before} {
    variable quick
    variable release
    variable capture
    variable reopen
    variable arrange
    set clock  [dict get $ff clock]
    set data   [dict get $ff data]
    set clear  [dict get $ff clear]
    set active [dict get $ff clear_active]
    set ramp [expr {$quick / 0.6}]
    if {[dict get $before $clear] == $active && $stored} {
        error "decks: $clear asserted cannot leave a stored 1"
    }

    set edges [list [list $release $ramp]]
    if {[dict get $before $clear] == $active} {
        lappend edges [list $arrange $ramp]
    }
    set waves [dict create $clear [list $active $edges]]
    set edges [list [list $capture $ramp]]
    if {[dict get $before $clock] == 0} {
        lappend edges [list $reopen $ramp]
    }
    dict set waves $clock [list 0 $edges]
    set edges {}
    if {[dict get $before $data] != $stored} {
        lappend edges [list $arrange $ramp]
    }
    dict set waves $data [list $stored $edges]
    return $waves
}

# Add one edge, {time ramp} or the pulse {time ramp width}, to a pin.
proc decks::add_edge {waves pin edge} {
    lassign [dict get $waves $pin] level edges
    lappend edges $edge
    dict set waves $pin [list $level $edges]
    return $waves
}

# PWL source of a pin from its level at time 0 and its edges. An edge
# {time ramp} turns the pin over with its 50 % point at time, and
# {time ramp width} is a pulse of that width at 50 %. A pulse narrower
# than its ramp is cut to a triangle that peaks midway between its 50 %
# points; the 1 fs keeps the time points increasing.
proc decks::pwl {node level edges} {
    set points [list 0 [volts $level]]
    foreach edge $edges {
        lassign $edge time ramp width
        if {[string is double -strict $ramp]} {
            set ramp [format %.9g $ramp]
        }
        set start "($time)-($ramp)/2"
        if {[string is double -strict $time] && [string is double -strict $ramp]} {
            set start [format %.9g [expr {$time - $ramp / 2.0}]]
        }
        if {$width eq ""} {
            set end "($time)+($ramp)/2"
            if {[string is double -strict $start]} {
                set end [expr {$time + $ramp / 2.0}]
            }
            lappend points [time_text $start] [volts $level] [time_text $end] [volts [expr {!$level}]]
            set level [expr {!$level}]
            continue
        }
        set peak  "($start)+(($ramp)+($width))/2"
        set share "min(1,0.5+($width)/(2*($ramp)))"
        set top [expr {$level ? "'vdd*(1-$share)'" : "'vdd*$share'"}]
        lappend points [time_text $start] [volts $level] \
            [time_text "min(($start)+($ramp),$peak)"] $top \
            [time_text "max(($start)+($width),$peak)+1e-15"] $top \
            [time_text "($start)+($width)+($ramp)"] [volts $level]
    }
    return "v[string tolower $node] $node 0 pwl([join $points { }])"
}

# One flip-flop with its supplies, inputs and output loads. The nodes
# of a copy are its port names with the suffix.
proc decks::flipflop {job waves load {suffix ""}} {
    dict with job {}
    set nodes {}
    foreach port $ports {
        lappend nodes $port$suffix
    }
    set lines [list "xdut$suffix [join $nodes { }] $cell"]
    foreach pin $powers {
        lappend lines "v[string tolower $pin$suffix] $pin$suffix 0 {vdd}"
    }
    foreach pin $grounds {
        lappend lines "v[string tolower $pin$suffix] $pin$suffix 0 0"
    }
    dict for {pin wave} $waves {
        lappend lines [pwl $pin$suffix {*}$wave]
    }
    foreach pin [list [dict get $ff output] [dict get $ff output_n]] {
        lappend lines "c[string tolower $pin$suffix] $pin$suffix 0 $load"
    }
    return $lines
}

proc decks::header {job title} {
    dict with job {}
    return [list "* $title, $corner" ".include \"$header\"" ".include \"$netlist\"" ""]
}

# Levels of the two outputs of a flip-flop that stores stored.
proc decks::levels {ff stored} {
    return [dict create [dict get $ff output] $stored [dict get $ff output_n] [expr {!$stored}]]
}

# ----------------------------------------------------------------------------
# Flip-flop event deck
# ----------------------------------------------------------------------------

# One deck for one event of a flip-flop, the clock taking a new value or
# the clear pin clearing it, over every slew and load. Both outputs carry
# the load, so the edge starts later by wait_per times the load, which
# lets the outputs settle after the set-up edges, and the time step grows
# with the load as the output edges slow down. Each point prints one line:
#   point SLEW LOAD DELAY TRANSITION DELAY_N TRANSITION_N QVDD QVSS QIN
#         I1VDD I1VSS I1IN VSTART VSTART_N VEND VEND_N START TSTOP
# with charges integrated from START, when the edge begins, currents
# averaged at the end (I1), and the outputs at the start and the end. The
# fields _N are those of the inverted output.
proc decks::event {job} {
    variable ready
    variable wait_per
    variable settle
    variable settle_per
    variable event_step
    variable step_per
    variable tail

    dict with job {}
    set half [expr {$vdd * 0.5}]
    set low  [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set node [string tolower $pin]
    set power [string tolower [lindex $powers 0]]
    set ground [string tolower [lindex $grounds 0]]
    set input_edge [expr {[dict get $before $pin] ? "fall" : "rise"}]
    set waves [add_edge [arrange $ff $stored $before] $pin \
                   [list "$ready+$wait_per*load+ramp/2" ramp]]
    set outputs [list [dict get $ff output] [dict get $ff output_n]]
    set ends [levels $ff $after]

    set lines [header $job "$cell $pin $input_edge, [side_text $before], stored $stored"]
    lappend lines ".param slew=[lindex $slews 0] load=[lindex $loads 0]"
    lappend lines ".param ramp='slew/0.6'"
    lappend lines {*}[flipflop $job $waves {{load}}]
    lappend lines ""

    lappend lines ".control"
    lappend lines "set num_threads=1"
    set saved [list v($node) i(v$power) i(v$ground) i(v$node)]
    foreach output $outputs {
        lappend saved "v([string tolower $output])"
    }
    lappend lines "save [join $saved { }]"
    lappend lines "foreach slew [join $slews { }]"
    lappend lines "  foreach load [join $loads { }]"
    lappend lines "    alterparam slew = \$slew"
    lappend lines "    alterparam load = \$load"
    lappend lines "    reset"
    lappend lines "    let ramp = \$slew / 0.6"
    lappend lines "    let start = $ready + $wait_per * \$load"
    lappend lines "    let tstop = start + ramp + $settle + $settle_per * \$load"
    lappend lines "    let tstep = $event_step + $step_per * \$load"
    lappend lines "    tran \$&tstep \$&tstop"
    foreach output $outputs name {delay delay_n} slope {transition transition_n} {
        set out [string tolower $output]
        set edge [expr {[dict get $ends $output] ? "rise" : "fall"}]
        lappend lines "    meas tran $name trig v($node) val=$half td=\$&start $input_edge=1\
                       targ v($out) val=$half td=\$&start $edge=1"
        if {$edge eq "rise"} {
            lappend lines "    meas tran $slope trig v($out) val=$low td=\$&start rise=1\
                           targ v($out) val=$high td=\$&start rise=1"
        } else {
            lappend lines "    meas tran $slope trig v($out) val=$high td=\$&start fall=1\
                           targ v($out) val=$low td=\$&start fall=1"
        }
    }
    lappend lines "    meas tran qvdd integ i(v$power) from=\$&start to=\$&tstop"
    lappend lines "    meas tran qvss integ i(v$ground) from=\$&start to=\$&tstop"
    lappend lines "    meas tran qin integ i(v$node) from=\$&start to=\$&tstop"
    lappend lines "    let tail = tstop - $tail"
    lappend lines "    meas tran i1vdd avg i(v$power) from=\$&tail to=\$&tstop"
    lappend lines "    meas tran i1vss avg i(v$ground) from=\$&tail to=\$&tstop"
    lappend lines "    meas tran i1in avg i(v$node) from=\$&tail to=\$&tstop"
    lappend lines "    meas tran vstart find v([string tolower [lindex $outputs 0]]) at=\$&start"
    lappend lines "    meas tran vstart_n find v([string tolower [lindex $outputs 1]]) at=\$&start"
    lappend lines "    let last = length(time) - 1"
    lappend lines "    let vend = v([string tolower [lindex $outputs 0]])\[last\]"
    lappend lines "    let vend_n = v([string tolower [lindex $outputs 1]])\[last\]"
    lappend lines "    echo \"point \$slew \$load \$&delay \$&transition \$&delay_n \$&transition_n\
\$&qvdd \$&qvss \$&qin \$&i1vdd \$&i1vss \$&i1in \$&vstart \$&vstart_n \$&vend \$&vend_n\
\$&start \$&tstop\""
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Flip-flop timing check deck
# ----------------------------------------------------------------------------

# One bisection of a timing check. The parameter gap is the time from the
# first event to the second at 50 % (for a width check the pulse width),
# and a longer gap is the easier one. The parameter reference is the 50 %
# time of the related pin's edge, or of the pulse's first edge; each
# trial sets it so that the earlier ramp starts at ready, and ends the run
# the job's settle time after the later ramp. A trial whose outputs are
# not both within the settled share of a rail by then is run again with
# trial_settle, so that a flip-flop near metastability is judged as it
# resolves. The .control part tries the passing end of the bracket and
# then the failing end, and when the first passes and the second fails it
# halves the bracket steps times. Each trial prints
#   trial GAP PASS START START_N END END_N LOW HIGH LOW_N HIGH_N SETTLE
# with the outputs at ready and at the end, their extremes after ready,
# and the settle time of its last run.
proc decks::check {job} {
    variable ready
    variable trial_settle
    variable trial_step
    variable resolved
    variable settled

    dict with job {}
    lassign $slews pin_slew related_slew
    set pin_ramp [format %.9g [expr {$pin_slew / 0.6}]]
    set related_ramp [format %.9g [expr {$related_slew / 0.6}]]
    set pin_half [format %.9g [expr {$pin_ramp / 2}]]
    set related_half [format %.9g [expr {$related_ramp / 2}]]
    lassign [lmap value $bracket {format %.9g $value}] fail pass
    set waves [arrange $ff $stored $before]
    switch -- $check {
        setup - recovery {
            set waves [add_edge $waves $pin [list "reference-gap" $pin_ramp]]
            set waves [add_edge $waves $related [list reference $related_ramp]]
            set offset "0-(\$gap)"
        }
        hold - removal {
            set waves [add_edge $waves $related [list reference $related_ramp]]
            set waves [add_edge $waves $pin [list "reference+gap" $pin_ramp]]
            set offset "\$gap"
        }
        width {
            set waves [add_edge $waves $pin [list reference $pin_ramp gap]]
            set related_half $pin_half
            set offset "\$gap"
        }
        default {
            error "decks: unknown timing check '$check'"
        }
    }

    set title [format "%s %s of %s %s against %s, slews %.4g and %.4g ns" $cell $check \
                   $pin $edge $related [expr {$pin_slew * 1e9}] [expr {$related_slew * 1e9}]]
    set lines [header $job $title]
    lappend lines ".param gap=$pass reference=$ready"
    lappend lines {*}[flipflop $job $waves $load]
    lappend lines ""

    set outputs [list [dict get $ff output] [dict get $ff output_n]]
    set terms {}
    foreach output $outputs number {1 2} {
        set level [dict get $expected $output]
        set standing [expr {[dict get [levels $ff $stored] $output] == $level}]
        if {$level} {
            lappend terms "(end$number gt [expr {(1 - $resolved) * $vdd}])"
            if {$standing} {
                lappend terms "(low$number gt [expr {0.5 * $vdd}])"
            }
        } else {
            lappend terms "(end$number lt [expr {$resolved * $vdd}])"
            if {$standing} {
                lappend terms "(high$number lt [expr {0.5 * $vdd}])"
            }
        }
    }
    set trial {}
    lappend trial "let offset = $offset"
    lappend trial "let lead = $related_half"
    lappend trial "if lead lt ($pin_half - offset)"
    lappend trial "  let lead = $pin_half - offset"
    lappend trial "end"
    lappend trial "let trailing = $related_half"
    lappend trial "if trailing lt (offset + $pin_half)"
    lappend trial "  let trailing = offset + $pin_half"
    lappend trial "end"
    lappend trial "let reference = $ready + lead"
    lappend trial "alterparam gap = \$gap"
    lappend trial "alterparam reference = \$&reference"
    set run {}
    lappend run "reset"
    lappend run "let tstop = reference + trailing + settle"
    lappend run "tran $trial_step \$&tstop"
    foreach output $outputs number {1 2} {
        set out [string tolower $output]
        lappend run "meas tran start$number find v($out) at=$ready"
        lappend run "meas tran low$number min v($out) from=$ready to=\$&tstop"
        lappend run "meas tran high$number max v($out) from=$ready to=\$&tstop"
    }
    lappend run "let last = length(time) - 1"
    foreach output $outputs number {1 2} {
        lappend run "let end$number = v([string tolower $output])\[last\]"
    }
    set low [expr {$settled * $vdd}]
    set high [expr {(1 - $settled) * $vdd}]
    set decided {}
    foreach number {1 2} {
        lappend decided "((end$number lt $low) or (end$number gt $high))"
    }
    lappend trial "let settle = [format %.9g $settle]"
    lappend trial {*}$run
    lappend trial "let decided = [join $decided { and }]"
    lappend trial "if decided lt 0.5"
    lappend trial "  let settle = [format %.9g $trial_settle]"
    foreach line $run {
        lappend trial "  $line"
    }
    lappend trial "end"
    lappend trial "let pass = [join $terms { and }]"
    lappend trial "echo \"trial \$gap \$&pass \$&start1 \$&start2 \$&end1 \$&end2\
\$&low1 \$&high1 \$&low2 \$&high2 \$&settle\""

    lappend lines ".control"
    lappend lines "set num_threads=1"
    set saved {}
    foreach output $outputs {
        lappend saved "v([string tolower $output])"
    }
    lappend lines "save [join $saved { }]"
    lappend lines "set passing = $pass"
    lappend lines "set failing = $fail"
    lappend lines "set gap = $pass"
    lappend lines {*}$trial
    lappend lines "set upper = 0"
    lappend lines "if pass"
    lappend lines "  set upper = 1"
    lappend lines "end"
    lappend lines "set gap = $fail"
    lappend lines {*}$trial
    lappend lines "let bracketed = (\$upper gt 0.5) and (pass lt 0.5)"
    lappend lines "if bracketed"
    lappend lines "  repeat $steps"
    lappend lines "    let middle = (\$passing + \$failing) / 2"
    lappend lines "    set gap = \"\$&middle\""
    foreach line $trial {
        lappend lines "    $line"
    }
    lappend lines "    if pass"
    lappend lines "      set passing = \"\$gap\""
    lappend lines "    else"
    lappend lines "      set failing = \"\$gap\""
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Vectors to save of flip-flop copies 0 to count - 1: the outputs and,
# when a source is named, the current through that copy's source.
proc decks::copy_vectors {outputs count {source ""}} {
    set saved {}
    for {set index 0} {$index < $count} {incr index} {
        if {$source ne ""} {
            lappend saved "i(${source}_$index)"
        }
        foreach output $outputs {
            lappend saved "v([string tolower $output]_$index)"
        }
    }
    return $saved
}

# ----------------------------------------------------------------------------
# Flip-flop settle probe deck
# ----------------------------------------------------------------------------

# How long the outputs take to resolve after an edge that moves them: the
# clock capturing each value and the clear pin asserted, one flip-flop for
# each event in the same circuit, over the slews of the timing checks, at
# the trial step. Each event and slew prints
#   resolve EVENT SLEW LATE LATE_N
# with the time from the end of the ramp until each output is within the
# resolved share of its new rail.
proc decks::probe {job} {
    variable ready
    variable trial_settle
    variable trial_step
    variable resolved

    dict with job {}
    set outputs [list [dict get $ff output] [dict get $ff output_n]]
    set lines [header $job "$cell settle probe, [llength $events] events"]
    lappend lines ".param slew=[lindex $slews 0]"
    lappend lines ".param ramp='slew/0.6'"
    set index 0
    foreach event $events {
        lassign $event pin stored before after
        set waves [add_edge [arrange $ff $stored $before] $pin [list "$ready+ramp/2" ramp]]
        lappend lines {*}[flipflop $job $waves $load _$index]
        incr index
    }
    lappend lines ""

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save [join [copy_vectors $outputs [llength $events]] { }]"
    lappend lines "foreach slew [join $slews { }]"
    lappend lines "  alterparam slew = \$slew"
    lappend lines "  reset"
    lappend lines "  let ramp_end = $ready + \$slew / 0.6"
    lappend lines "  let tstop = ramp_end + $trial_settle"
    lappend lines "  tran $trial_step \$&tstop"
    set index 0
    foreach event $events {
        lassign $event pin stored before after
        set names {}
        foreach output $outputs suffix {"" _n} {
            set level [dict get [levels $ff $after] $output]
            set name late${suffix}_$index
            if {$level} {
                set target "[expr {(1 - $resolved) * $vdd}] rise=1"
            } else {
                set target "[expr {$resolved * $vdd}] fall=1"
            }
            lappend lines "  meas tran $name when v([string tolower $output]_$index)=$target td=$ready"
            lappend lines "  let $name = $name - ramp_end"
            lappend names "\$&$name"
        }
        lappend lines "  echo \"resolve $index \$slew [join $names { }]\""
        incr index
    }
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Flip-flop quiet edge and leakage decks
# ----------------------------------------------------------------------------

# Input charge of an edge that moves no output, one flip-flop for each
# state in the same circuit, over every slew. Each state is {stored
# before}. Each state and slew prints
#   quiet STATE SLEW QIN I1IN VEND VEND_N TSTOP
# with the pin's charge from ready and its current averaged at the end.
proc decks::quiet {job} {
    variable ready
    variable settle
    variable trial_step
    variable tail

    dict with job {}
    set node [string tolower $pin]
    set lines [header $job "$cell $pin $edge in [llength $states] states, no output moving"]
    lappend lines ".param slew=[lindex $slews 0]"
    lappend lines ".param ramp='slew/0.6'"
    set index 0
    foreach state $states {
        lassign $state stored before
        if {[dict get $before $pin] != ($edge eq "fall")} {
            error "decks: $pin is not [expr {$edge eq "rise" ? "low" : "high"}] before a $edge"
        }
        set waves [add_edge [arrange $ff $stored $before] $pin [list "$ready+ramp/2" ramp]]
        lappend lines {*}[flipflop $job $waves $load _$index]
        incr index
    }
    lappend lines ""

    set outputs [list [dict get $ff output] [dict get $ff output_n]]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save [join [copy_vectors $outputs [llength $states] v$node] { }]"
    lappend lines "foreach slew [join $slews { }]"
    lappend lines "  alterparam slew = \$slew"
    lappend lines "  reset"
    lappend lines "  let tstop = $ready + \$slew / 0.6 + $settle"
    lappend lines "  let tail = tstop - $tail"
    lappend lines "  tran $trial_step \$&tstop"
    lappend lines "  let last = length(time) - 1"
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend lines "  meas tran qin integ i(v${node}_$index) from=$ready to=\$&tstop"
        lappend lines "  meas tran i1in avg i(v${node}_$index) from=\$&tail to=\$&tstop"
        lappend lines "  let vend = v([string tolower [lindex $outputs 0]]_$index)\[last\]"
        lappend lines "  let vend_n = v([string tolower [lindex $outputs 1]]_$index)\[last\]"
        lappend lines "  echo \"quiet $index \$slew \$&qin \$&i1in \$&vend \$&vend_n \$&tstop\""
    }
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Leakage in every state, one flip-flop for each state, each set by its
# own edges. A node between two transistors that are both off is held by
# leakage alone and settles over microseconds, so the run goes on long
# after the last edge, and the powers are those of its last point. Gear
# integration is used because the trapezoidal rule rings from step to
# step on currents at such long steps. Each state prints
#   state BITS POWER VEND VEND_N
# with the power, in W, that the supplies and inputs deliver to that
# flip-flop. States are {bits stored before}.
proc decks::flipflop_leakage {job} {
    variable leakage_stop
    variable leakage_step
    variable quick

    dict with job {}
    set lines [header $job "$cell leakage in [llength $states] states"]
    lappend lines ".option method=gear"
    set index 0
    foreach state $states {
        lassign $state bits stored before
        lappend lines {*}[flipflop $job [arrange $ff $stored $before] $load _$index]
        incr index
    }
    lappend lines ""

    set outputs [list [dict get $ff output] [dict get $ff output_n]]
    set sources [concat $powers [dict keys [lindex $states 0 2]]]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran $quick $leakage_stop 0 $leakage_step"
    lappend lines "let last = length(time) - 1"
    set index 0
    foreach state $states {
        lassign $state bits stored before
        set terms {}
        foreach pin $sources {
            set node [string tolower $pin]_$index
            lappend terms "v($node)\[last\] * i(v$node)\[last\]"
        }
        lappend lines "let power = -([join $terms { + }])"
        lappend lines "let vend = v([string tolower [lindex $outputs 0]]_$index)\[last\]"
        lappend lines "let vend_n = v([string tolower [lindex $outputs 1]]_$index)\[last\]"
        lappend lines "echo \"state $bits \$&power \$&vend \$&vend_n\""
        incr index
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}
