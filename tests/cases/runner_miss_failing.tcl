# ============================================================================
# runner_miss_failing.tcl    runner case: a miss that still fails
# ============================================================================

test plain {expr {2 + 2}} 4
miss off_by_one "the sum is one short" {expr {1 + 1}} 3 2
