# Run from build/work/NAME with CELL set; writes build/mag, build/gds and build/lef
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]
set cell $env(CELL)
set outdir [file join $root build]
if {[catch {source [file join $root cells $cell layout.tcl]} message]} {
    puts stderr "layout of $cell failed: $message"
    exit 1
}
quit -noprompt
