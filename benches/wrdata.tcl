# Wrdata tables

namespace eval ::wrdata {}

# Read a table that wrdata wrote with wr_singlescale and wr_vecnames, as rows of numbers under the
# header asked for. The first column must rise, strictly where order is "rising" and without
# stepping back where it is "ordered".
proc ::wrdata::read_table {path header order} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "no readable record at $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "record $path is empty"
    }
    set lines [split $text \n]

    # Check the header
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $header} {
        error "record $path has header '[join $found]', not '[join $header]'"
    }

    # Take every line as numbers, with the first column in order
    set rows {}
    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "record $path line $number has [llength $values] values, not [llength $header]"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "record $path line $number: '$value' is not a number"
            }
        }
        set first [lindex $values 0]
        if {$previous ne ""} {
            if {$order eq "rising" && $first <= $previous} {
                error "record $path line $number: $first does not rise"
            }
            if {$order eq "ordered" && $first < $previous} {
                error "record $path line $number: $first runs backwards"
            }
        }
        set previous $first
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "record $path holds fewer than two rows"
    }
    return $rows
}
