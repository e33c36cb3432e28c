# ============================================================================
# test_ngspice.tcl    ngspice error lines and failed runs
# ============================================================================

source [file join $root tools ngspice.tcl]

proc message {script} {
    global scratch
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return [string map [list $scratch SCRATCH] $result]
}

# Run a deck of tests/cases in a scratch folder of its own.
proc simulate {deck} {
    global root scratch
    set folder [file join $scratch [file rootname $deck]]
    file mkdir $folder
    file copy -force [file join $root tests cases $deck] $folder
    return [ngspice::run $folder $deck]
}

proc log_of {deck} {
    global scratch
    set name [file rootname $deck]
    set handle [open [file join $scratch $name $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Error lines
# ----------------------------------------------------------------------------

test error_line_clean {ngspice::error_line "No. of Data Rows : 10\nngspice-45 done\n"} ""
test error_line_error {ngspice::error_line "ok\nError: no such vector y\nmore\n"} \
    "Error: no such vector y"
test error_line_measure {ngspice::error_line " meas tran delay trig v(a) failed!\n"} \
    "meas tran delay trig v(a) failed!"
test error_line_timestep_tran {
    ngspice::error_line \
        "ok\ndoAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"b\"\n"
} {doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b"}
test error_line_timestep_op {
    ngspice::error_line "doAnalyses: OP:  Timestep too small; cause unrecorded.\n"
} {doAnalyses: OP:  Timestep too small; cause unrecorded.}
test error_line_singular {ngspice::error_line "Warning: singular matrix:  check node c\n"} \
    {Warning: singular matrix:  check node c}
test error_line_gmin_dynamic {ngspice::error_line "Warning: Dynamic gmin stepping failed\n"} \
    {Warning: Dynamic gmin stepping failed}
test error_line_gmin_true {ngspice::error_line "Warning: True gmin stepping failed\n"} \
    {Warning: True gmin stepping failed}
test error_line_gmin_passed {
    ngspice::error_line "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} ""
test error_line_title {ngspice::error_line "Circuit: timestep too small at a singular matrix\n"} ""

# The singular matrix is reported before the failures it leads to.
test error_line_first_of_several {
    ngspice::error_line [join {
        "Warning: singular matrix:  check node v1#branch"
        "Note: Starting dynamic gmin stepping"
        "Warning: Dynamic gmin stepping failed"
        "Error: Transient op failed, timestep too small"
        "doAnalyses: OP:  Timestep too small; cause unrecorded."
    } \n]
} {Warning: singular matrix:  check node v1#branch}

# ----------------------------------------------------------------------------
# Environment of a run
# ----------------------------------------------------------------------------

test environment_inside {ngspice::with_environment {list $env(PDK) $env(OMP_NUM_THREADS)}} \
    {ihp-sg13g2 1}
test environment_restored {
    set env(PDK) nokit
    catch {ngspice::with_environment {error broken}}
    set env(PDK)
} nokit

# Children started after a run see the restored value and later changes.
test environment_reaches_children {
    set env(PDK) nokit
    ngspice::with_environment {exec sh -c {echo $PDK}}
    set env(FUVOTE_PROBE) after
    set seen [exec sh -c {echo $PDK $FUVOTE_PROBE}]
    unset env(FUVOTE_PROBE)
    set seen
} {nokit after}
test environment_unset_again {
    unset -nocomplain env(OMP_NUM_THREADS)
    ngspice::with_environment {}
    exec sh -c {echo ${OMP_NUM_THREADS-none}}
} none

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test run_clean {ngspice::error_line [simulate ngspice_clean.sp]} ""
test run_timestep {message {simulate ngspice_timestep.sp}} \
    "ngspice: ngspice_timestep.sp failed: doAnalyses: TRAN:  Timestep too small; time = 1.005e-09, timestep = 1.25e-23: trouble with node \"b\" (see SCRATCH/ngspice_timestep/ngspice_timestep.log)"
test run_singular {message {simulate ngspice_singular.sp}} \
    "ngspice: ngspice_singular.sp failed: Warning: singular matrix:  check node v1#branch (see SCRATCH/ngspice_singular/ngspice_singular.log)"
test run_gmin {message {simulate ngspice_gmin.sp}} \
    "ngspice: ngspice_gmin.sp failed: Warning: Dynamic gmin stepping failed (see SCRATCH/ngspice_gmin/ngspice_gmin.log)"

# A run that recovers from a singular matrix, prints its figure and exits
# with 0 still fails.
test run_recovered {message {once simulate ngspice_recovered.sp}} \
    "ngspice: ngspice_recovered.sp: Warning: singular matrix:  check node c (see SCRATCH/ngspice_recovered/ngspice_recovered.log)"
test run_recovered_log {
    catch {once simulate ngspice_recovered.sp}
    set log [log_of ngspice_recovered.sp]
    list [string match "*Transient op finished successfully*" $log] \
        [dict exists [ngspice::figures $log] vc] \
        [string match "*child process exited abnormally*" $log]
} {1 1 0}
