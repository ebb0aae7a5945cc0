set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]
if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "usage: CELL=NAME magic -dnull -noconsole -rcfile MAGICRC layout/build.tcl, run from build/work/NAME;\
        writes build/mag, build/gds and build/lef"
    exit 1
}
set cell $env(CELL)
set outdir [file join $root build]
set script layout.tcl
if {[info exists env(SCRIPT)] && $env(SCRIPT) ne ""} {
    set script $env(SCRIPT)
    set outdir [file join $root build $env(CELL)_[file rootname $script]]
}
if {[catch {source [file join $root cells $cell $script]} message]} {
    puts stderr "layout of $cell failed: $message"
    exit 1
}
quit -noprompt
