# file reading and list-table rows for the generated pages

proc slurp {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc row {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append text "     - $cell\n"
    }
    return $text
}
