namespace eval prs {
    variable state {}
    variable namePattern {[A-Za-z_][A-Za-z0-9_]*'?}
}

# READ ONE FILE
proc prs::read {path} {
    variable state

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set state [dict create file $path line 0 command {} \
        cell {} inputs {} outputs {} rules {} \
        environment {} pairs {} checkers {} seen {}]
    set interp [prs::SafeInterp]
    try {
        prs::Evaluate $interp $text
    } finally {
        interp delete $interp
    }

    if {[dict get $state cell] eq ""} {
        error "$path:1: no cell declared"
    }
    prs::CheckNames
    return [dict filter $state key cell inputs outputs rules environment pairs checkers]
}

# SAFE INTERPRETER
proc prs::SafeInterp {} {
    set interp [interp create -safe]

    # Namespaced commands cannot be hidden, so they are deleted first.
    # Deleting one can take others with it, hence the catch.
    set global [$interp eval {info commands}]
    foreach command [prs::Commands $interp ::] {
        if {[string match ::*::* $command]} {
            catch {$interp eval [list rename $command {}]}
        }
    }
    foreach command $global {
        interp hide $interp $command
    }

    foreach command {cell input output prs environment pairs checkers} {
        interp alias $interp $command {} prs::commands::$command
    }
    return $interp
}

proc prs::Commands {interp namespace} {
    set commands [$interp eval [list info commands ${namespace}::*]]
    foreach child [$interp eval [list namespace children $namespace]] {
        lappend commands {*}[prs::Commands $interp $child]
    }
    return $commands
}

# EVALUATE COMMAND BY COMMAND
# Each complete command runs on its own, so an error can name the line it
# starts on. The line number that interp eval returns is not reliable.
proc prs::Evaluate {interp text} {
    variable state

    set lines [split $text \n]
    set command {}
    set first 0
    set number 0
    foreach line $lines {
        incr number
        if {$command eq ""} {
            set first $number
            set command $line
        } else {
            append command \n $line
        }
        if {![info complete $command]} {
            continue
        }

        dict set state line $first
        dict set state command $command
        if {[catch {$interp eval $command} message]} {
            if {[string first "[dict get $state file]:" $message] == 0} {
                error $message
            }
            error "[dict get $state file]:$first: $message"
        }
        set command {}
    }
    if {$command ne ""} {
        error "[dict get $state file]:$first: unterminated command"
    }
}

proc prs::Fail {offset message} {
    variable state
    set line [expr {[dict get $state line] + $offset}]
    error "[dict get $state file]:$line: $message"
}

# FILE COMMANDS
namespace eval prs::commands {}

proc prs::commands::cell {args} {
    variable ::prs::state
    if {[llength $args] != 1} {
        prs::Fail 0 "usage: cell NAME"
    }
    if {[dict get $state cell] ne ""} {
        prs::Fail 0 "duplicate cell [lindex $args 0]"
    }
    prs::CheckName [lindex $args 0]
    dict set state cell [lindex $args 0]
}

proc prs::commands::input {args} {
    prs::Ports inputs $args
}

proc prs::commands::output {args} {
    prs::Ports outputs $args
}

proc prs::Ports {kind names} {
    variable state
    if {[llength $names] == 0} {
        prs::Fail 0 "no port names"
    }
    foreach name $names {
        prs::CheckName $name
        if {$name in [dict get $state inputs] || $name in [dict get $state outputs]} {
            prs::Fail 0 "port $name declared twice"
        }
        dict lappend state $kind $name
    }
}

proc prs::commands::prs {args} {
    variable ::prs::state
    if {[llength $args] != 1} {
        prs::Fail 0 "usage: prs {rules}"
    }

    # Body lines count from the line that holds the opening brace.
    set command [dict get $state command]
    set brace [string first "\{" $command]
    set offset [regexp -all \n [string range $command 0 $brace]]

    foreach line [split [lindex $args 0] \n] {
        set text [string trim [regsub {//.*$} $line {}]]
        if {$text ne ""} {
            dict lappend state rules [prs::Rule $text $offset]
        }
        incr offset
    }
}

proc prs::commands::environment {args} {
    prs::Verbatim environment $args
}

proc prs::commands::pairs {args} {
    prs::Verbatim pairs $args
}

proc prs::commands::checkers {args} {
    prs::Verbatim checkers $args
}

proc prs::Verbatim {key words} {
    variable state
    if {[llength $words] != 1} {
        prs::Fail 0 "usage: $key {...}"
    }
    if {$key in [dict get $state seen]} {
        prs::Fail 0 "duplicate $key"
    }
    dict lappend state seen $key
    dict set state $key [lindex $words 0]
}

proc prs::CheckName {name} {
    variable namePattern
    if {![regexp "^$namePattern\$" $name]} {
        prs::Fail 0 "bad name \"$name\""
    }
}

# RULE LINES
proc prs::Rule {text offset} {
    variable namePattern
    variable state

    set weak 0
    set guard $text
    regexp {^\[weak=([01])\](.*)$} $text -> weak guard
    if {![regexp "^(\[^->\]*)->\\s*($namePattern)\\s*(\[+-\])\$" $guard -> guard node sense]} {
        prs::Fail $offset "cannot parse rule \"$text\""
    }

    set tokens [regexp -all -inline "$namePattern|\\S" $guard]
    set position 0
    if {[catch {
        set names [prs::Or $tokens position]
        if {$position != [llength $tokens]} {
            error "unexpected \"[lindex $tokens $position]\""
        }
    } message]} {
        prs::Fail $offset "bad guard in \"$text\": $message"
    }

    set line [expr {[dict get $state line] + $offset}]
    return [dict create guard [prs::Join $tokens] node $node sense $sense \
        weak $weak line $line names [lsort -unique $names]]
}

# Recursive descent over or, and, not and parentheses. Each level returns
# the variable names it has consumed.
proc prs::Or {tokens positionVar} {
    upvar 1 $positionVar position
    set names [prs::And $tokens position]
    while {[lindex $tokens $position] eq "|"} {
        incr position
        lappend names {*}[prs::And $tokens position]
    }
    return $names
}

proc prs::And {tokens positionVar} {
    upvar 1 $positionVar position
    set names [prs::Not $tokens position]
    while {[lindex $tokens $position] eq "&"} {
        incr position
        lappend names {*}[prs::Not $tokens position]
    }
    return $names
}

proc prs::Not {tokens positionVar} {
    variable namePattern
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "~"} {
        return [prs::Not $tokens position]
    }
    if {$token eq "("} {
        set names [prs::Or $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "missing \")\""
        }
        incr position
        return $names
    }
    if {[regexp "^$namePattern\$" $token]} {
        return [list $token]
    }
    if {$token eq ""} {
        error "guard ends early"
    }
    error "unexpected \"$token\""
}

proc prs::Join {tokens} {
    set text {}
    set previous {}
    foreach token $tokens {
        if {$token in {& |}} {
            append text " $token "
        } elseif {$token eq ")" || $previous in {{} ~ ( & |}} {
            append text $token
        } else {
            append text " $token"
        }
        set previous $token
    }
    return $text
}

# NAME CHECKS
proc prs::CheckNames {} {
    variable state
    set file [dict get $state file]
    set inputs [dict get $state inputs]
    set known [concat $inputs [dict get $state outputs]]
    set rules {}

    foreach rule [dict get $state rules] {
        if {[dict get $rule node] in $inputs} {
            error "$file:[dict get $rule line]: rule drives input [dict get $rule node]"
        }
        lappend known [dict get $rule node]
    }

    foreach rule [dict get $state rules] {
        foreach name [dict get $rule names] {
            if {$name ni $known} {
                error "$file:[dict get $rule line]: $name is not a port and no rule drives it"
            }
        }
        lappend rules [dict remove $rule names]
    }
    dict set state rules $rules
}
