# ============================================================================
# domino_timing.tcl    OpenSTA input checks of a fuv_dmaj3_1 test netlist
# ============================================================================
#
# Run as: sta -no_init -exit -threads 1 tests/cases/domino_timing.tcl
# with FUVOTE_DESIGN, FUVOTE_NETLIST, FUVOTE_LIBERTY (a list of files),
# FUVOTE_PERIOD (ns) and FUVOTE_ZERO_CYCLE (0 or 1) set.

proc domino_run {} {
    global env
    foreach name {FUVOTE_DESIGN FUVOTE_NETLIST FUVOTE_LIBERTY FUVOTE_PERIOD FUVOTE_ZERO_CYCLE} {
        if {![info exists env($name)]} {
            error "domino: $name is not set"
        }
    }

    # design
    foreach path $env(FUVOTE_LIBERTY) {
        read_liberty $path
    }
    read_verilog $env(FUVOTE_NETLIST)
    link_design $env(FUVOTE_DESIGN)

    # constraints
    create_clock -name CLK -period $env(FUVOTE_PERIOD) [get_ports CLK]
    set_propagated_clock [all_clocks]
    set_input_transition 0.0966 [get_ports {CLK RESET_B D[*]}]
    set_input_delay 0.0 -clock CLK [get_ports {RESET_B D[*]}]
    set inputs [get_pins -quiet {domino/A domino/B domino/C}]
    if {[llength $inputs] != 3} {
        error "domino: the design has no instance domino with inputs A, B and C"
    }

    # A domino clocked on the flip-flops' own edge evaluates in the cycle
    # that launches its inputs, so its setup moves to the launch edge and
    # its hold back to the default edge.
    if {$env(FUVOTE_ZERO_CYCLE)} {
        set_multicycle_path -setup 0 -to $inputs
        set_multicycle_path -hold -1 -to $inputs
    }

    # checks
    report_checks -path_delay max -to $inputs -format end -group_path_count 10 -digits 4
    report_checks -path_delay min -to $inputs -format end -group_path_count 10 -digits 4
    puts "domino: end"
}

if {[catch domino_run message]} {
    puts stderr $message
    exit 1
}
