set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set missed 0

# KNOWN MISSES
set misses [dict create]
if {[file exists tests/misses]} {
    set channel [open tests/misses r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        dict set misses [string trim [lindex $fields 0]] [string trim [join [lrange $fields 1 end] \t]]
    }
    close $channel
}

proc report {name ok {message {}}} {
    global passed failed missed misses
    if {$ok} {
        puts "PASS $name"
        incr passed
    } elseif {[dict exists $misses $name]} {
        puts "MISS $name ([dict get $misses $name])"
        incr missed
    } else {
        puts "FAIL $name"
        foreach line [split $message \n] {
            puts "    $line"
        }
        incr failed
    }
}

# CASE HELPERS
proc test {child name body} {
    if {[catch {interp eval $child $body} message]} {
        report $name 0 $message
    } else {
        report $name 1
    }
}

proc expect_error {child name body {pattern *}} {
    if {![catch {interp eval $child $body} message]} {
        report $name 0 "no error raised"
    } elseif {![string match $pattern $message]} {
        report $name 0 "error \"$message\" does not match \"$pattern\""
    } else {
        report $name 1
    }
}

# RUN EVERY TEST FILE
# Each file gets its own interpreter with the shared helpers, and exit is
# hidden there so that a stray exit counts as a crash instead of ending the
# run.
set files [lsort [glob -nocomplain tests/test_*.tcl]]
if {[llength $files] == 0} {
    report tests 0 "no test files under tests/"
}
foreach path $files {
    set child [interp create]
    interp hide $child exit
    interp alias $child test {} test $child
    interp alias $child expect_error {} expect_error $child
    if {[catch {interp eval $child [list source tests/helpers.tcl]} message]} {
        report [file tail $path] 0 "crashed in the helpers: $message"
    } elseif {[catch {interp eval $child [list source $path]} message]} {
        report [file tail $path] 0 "crashed: $message"
    }
    interp delete $child
}

if {$missed > 0} {
    puts "$missed missed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
