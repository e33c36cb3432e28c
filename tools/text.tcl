# ============================================================================
# text.tcl    whole-file reads and writes for block scripts and benches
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

proc text::save {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
