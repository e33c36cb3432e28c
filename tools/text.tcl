# ============================================================================
# text.tcl    whole-file reads for the block scripts and benches
# ============================================================================

namespace eval text {}

# The text of a file, or an error made of message and the path.
proc text::load {path message} {
    if {[catch {open $path r} channel]} {
        error "$message $path"
    }
    set text [read $channel]
    close $channel
    return $text
}
