# DECOR bench steps

namespace eval ::decor::bench {}

# Accept plain decimal numbers only, since Tcl also reads nan and inf as doubles
proc ::decor::bench::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::decor::bench::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::decor::bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Take the shared steps into a bench's namespace
proc ::decor::bench::import {namespace} {
    foreach name {is_number read_text write_file} {
        interp alias {} ::${namespace}::$name {} ::decor::bench::$name
    }
}
