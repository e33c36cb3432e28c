# ============================================================================
# runner_miss_other.tcl    runner case: a miss that fails another way
# ============================================================================

miss no_tool "the tool refuses the model" {exec fuvote_no_such_reader model.v} {0 {}} "1 {*syntax error*}"
