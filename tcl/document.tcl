package require Tcl 8.6

# the text between a pair of marker lines of a document, replaced
proc ::document_replace {path begin end body} {
    if {![file isfile $path]} { error "not found: $path" }
    set f [open $path r]; set text [read $f]; close $f
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "$path has no markers '$begin' and '$end'" }
    set f [open $path w]
    puts -nonewline $f "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body[string range $text $last end]"
    close $f
}
