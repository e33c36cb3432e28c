# ============================================================================
# test_runner.tcl    listed misses in the test runner
# ============================================================================

proc run_case {name} {
    global root
    set status [catch {exec tclsh [file join $root tests all.tcl] \
                           [file join tests cases $name.tcl]} output]
    return [list $status [split $output \n]]
}

test miss_still_failing {run_case runner_miss_failing} [list 0 [list \
    {MISS runner_miss_failing.tcl: off_by_one: the sum is one short: got "2"} \
    {1 listed misses} {1 passed, 0 failed}]]
test miss_passing_now {run_case runner_miss_passing} [list 1 [list \
    {FAIL runner_miss_passing.tcl: mended: listed as a miss, but it passes now} \
    {0 listed misses} {0 passed, 1 failed} {child process exited abnormally}]]
test miss_failing_otherwise {run_case runner_miss_other} [list 1 [list \
    {FAIL runner_miss_other.tcl: no_tool: listed as a miss, but got "error: couldn't execute "fuvote_no_such_reader": no such file or directory"} \
    {0 listed misses} {0 passed, 1 failed} {child process exited abnormally}]]
