# Build the cells named on the command line

lappend auto_path [file join [pwd] lib]
package require rechold

foreach cell $env(CELLS) {
    set script [file join cells $cell.tcl]
    if {![file exists $script]} {
        puts stderr "build: no cell script $script"
        exit 1
    }
    source $script
    if {[catch {::rechold::build $primitive $cell $params} message]} {
        puts stderr "build: $cell: $message"
        exit 1
    }
}
quit -noprompt
