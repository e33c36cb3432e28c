# ============================================================================
# decks.tcl    ngspice decks for arcs and leakage
# ============================================================================

namespace eval decks {
    # input edge starts here, after the DC operating point
    variable start       100e-12
    # settling time after the ramp: fixed part and per farad of load
    variable settle      1e-9
    variable settle_per  3e4
    # least and largest share of a ramp per time step
    variable least_step  1e-12
    variable ramp_steps  200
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
proc decks::arc {job} {
    variable start
    variable settle
    variable settle_per
    variable least_step
    variable ramp_steps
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
    if {$input_edge eq "rise"} {
        lappend lines "v$node $pin 0 pwl(0 0 $start 0 '$start+ramp' {vdd})"
    } else {
        lappend lines "v$node $pin 0 pwl(0 {vdd} $start {vdd} '$start+ramp' 0)"
    }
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
    lappend lines "    tran \$&tstep \$&tstop"
    lappend lines "    meas tran delay trig v($node) val=$half $input_edge=1 targ v($load_node) val=$half $out=1"
    if {$out eq "rise"} {
        lappend lines "    meas tran transition trig v($load_node) val=$low rise=1 targ v($load_node) val=$high rise=1"
    } else {
        lappend lines "    meas tran transition trig v($load_node) val=$high fall=1 targ v($load_node) val=$low fall=1"
    }
    lappend lines "    meas tran qvdd integ i(v$power) from=0 to=\$&tstop"
    lappend lines "    meas tran qvss integ i(v$ground) from=0 to=\$&tstop"
    lappend lines "    meas tran qin integ i(v$node) from=0 to=\$&tstop"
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
    lappend lines "    let last = length(time) - 1"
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
