namespace eval compare {}

# Logical lines, continuations joined and comments dropped
# The pin directions in *.PININFO are kept, because they are part of the
# subcircuit's interface although SPICE reads them as a comment.
proc compare::lines {text} {
    set result {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq ""} {
            continue
        }
        if {[string match {\*+*} $line] && [string match {\*.PININFO*} [lindex $result end]]} {
            lset result end "[lindex $result end] [string range $line 2 end]"
            continue
        }
        if {[string match {\**} $line] && ![string match {\*.PININFO*} $line]} {
            continue
        }
        if {[string match {+*} $line]} {
            if {[llength $result] == 0} {
                error "continuation with no line before it: '$line'"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Words of one line, with quoted expressions kept whole
proc compare::words {line} {
    set words {}
    set word ""
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append word $char
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char eq "'" || $char eq "\""} {
            append word $char
            set quote $char
        } elseif {[string is space $char]} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$quote ne ""} {
        error "unbalanced quote: '$line'"
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

# Subcircuits of a netlist as a dict of name to ports, pininfo and devices
proc compare::read {text} {
    set circuits [dict create]
    set name ""
    foreach line [compare::lines $text] {
        set words [compare::words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "no .ends for subcircuit $name"
            }
            set name [lindex $words 1]
            if {$name eq "" || [dict exists $circuits $name]} {
                error "unnamed or repeated subcircuit: '$line'"
            }
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            set defaults [lsearch -all -inline [lrange $words 2 end] *=*]
            dict set circuits $name [dict create ports $ports defaults $defaults \
                pininfo {} devices [dict create] other {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$name eq ""} {
                error ".ends with no .subckt"
            }
            set name ""
            continue
        }
        if {$name eq ""} {
            if {$first ne ".end"} {
                error "line outside a subcircuit: '$line'"
            }
            continue
        }
        if {$first eq "*.pininfo"} {
            dict set circuits $name pininfo [lrange $words 1 end]
            continue
        }
        if {[string match .* $first]} {
            dict with circuits $name {
                lappend other $line
            }
            continue
        }
        set device [lindex $words 0]
        if {[dict exists $circuits $name devices $device]} {
            error "device $device twice in $name"
        }
        set terminals {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
                if {[dict exists $params $key]} {
                    error "parameter $key twice on $device"
                }
                dict set params $key $value
            } elseif {[dict size $params] == 0} {
                lappend terminals $word
            } else {
                error "unparsed parameter '$word' on $device"
            }
        }
        if {[llength $terminals] < 2} {
            error "device with no nets: '$line'"
        }
        dict set circuits $name devices $device [dict create terminals $terminals params $params]
    }
    if {$name ne ""} {
        error "no .ends for subcircuit $name"
    }
    set count 0
    dict for {circuit body} $circuits {
        incr count [dict size [dict get $body devices]]
    }
    if {$count == 0} {
        error "no devices"
    }
    return $circuits
}

# Differences between two netlists as messages, none when they match
proc compare::differences {old_text new_text} {
    set old [compare::read $old_text]
    set new [compare::read $new_text]
    set messages {}
    foreach name [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
        if {![dict exists $new $name]} {
            lappend messages "subcircuit $name is missing"
            continue
        }
        if {![dict exists $old $name]} {
            lappend messages "subcircuit $name is new"
            continue
        }
        foreach key {ports defaults pininfo} {
            if {[dict get $old $name $key] ne [dict get $new $name $key]} {
                lappend messages "$name $key are '[dict get $new $name $key]', were '[dict get $old $name $key]'"
            }
        }
        set old_other [lsort [dict get $old $name other]]
        set new_other [lsort [dict get $new $name other]]
        if {$old_other ne $new_other} {
            lappend messages "$name statements are '$new_other', were '$old_other'"
        }
        set old_devices [dict get $old $name devices]
        set new_devices [dict get $new $name devices]
        foreach device [lsort -unique [concat [dict keys $old_devices] [dict keys $new_devices]]] {
            if {![dict exists $new_devices $device]} {
                lappend messages "$name $device is missing"
                continue
            }
            if {![dict exists $old_devices $device]} {
                lappend messages "$name $device is new"
                continue
            }
            set was [dict get $old_devices $device]
            set is [dict get $new_devices $device]
            if {[dict get $was terminals] ne [dict get $is terminals]} {
                lappend messages "$name $device nets and model are '[dict get $is terminals]',\
                    were '[dict get $was terminals]'"
            }
            set was_params [dict get $was params]
            set is_params [dict get $is params]
            foreach key [lsort -unique [concat [dict keys $was_params] [dict keys $is_params]]] {
                if {![dict exists $is_params $key]} {
                    lappend messages "$name $device has no $key"
                } elseif {![dict exists $was_params $key]} {
                    lappend messages "$name $device has a new $key"
                } elseif {[dict get $is_params $key] ne [dict get $was_params $key]} {
                    lappend messages "$name $device $key is [dict get $is_params $key],\
                        was [dict get $was_params $key]"
                }
            }
        }
    }
    return $messages
}

proc compare::count {text} {
    set count 0
    dict for {name body} [compare::read $text] {
        incr count [dict size [dict get $body devices]]
    }
    return $count
}

if {[info exists argv0] && [file tail $argv0] eq "compare_netlists.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/compare_netlists.tcl OLD.spice NEW.spice"
        exit 2
    }
    set texts {}
    foreach path $argv {
        if {[catch {open $path} f]} {
            puts stderr $f
            exit 2
        }
        lappend texts [read $f]
        close $f
    }
    if {[catch {compare::differences {*}$texts} messages]} {
        puts stderr "[join $argv { and }]: $messages"
        exit 2
    }
    if {[llength $messages] > 0} {
        puts [join $messages \n]
        puts "[llength $messages] differences between [join $argv { and }]"
        exit 1
    }
    puts "[compare::count [lindex $texts 1]] devices match in [join $argv { and }]"
}
