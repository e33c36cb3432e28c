# ============================================================================
# runner_miss_passing.tcl    runner case: a miss that passes now
# ============================================================================

miss mended "the sum was one short" {expr {1 + 2}} 3 2
