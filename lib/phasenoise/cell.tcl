source [file join [file dirname [info script]] .. ngspice.tcl]

namespace eval phasenoise {
    variable cell eislock_vco
    # Ring nodes brought out of the cell, ring_feed last
    variable nodes {ring1 ring2 ring3 ring_feed}
    # Nodes that end the feed when it is traced from vctrl. The band pins reach both the
    # converter's branches and the bank, so they end it too.
    variable feed_ends {ring_feed vdd vss band3 band2 band1 band0}
}

# CELL TEXT
# The signed-off oscillator cell, read element by element from $SIGNOFF_NETLIST, so that the
# ring nodes can be brought out as ports and the ring and its feed simulated apart.

# Ports and elements of one subcircuit, each element as {name nodes rest}. Devices have four
# nodes, resistors, capacitors and sources two. Any other element fails, so that a new kind
# is never dropped.
proc phasenoise::elements {text cell} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing before it: '$line'"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set found 0
    set ports {}
    set elements {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "subcircuit inside $cell: '$line'"
            }
            if {[string tolower [lindex $words 1]] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        switch -glob -- $first {
            n* {set count 4}
            r* - c* - v* - i* {set count 2}
            default {error "$cell holds '$line', an element this reader does not know"}
        }
        if {[llength $words] < $count + 2} {
            error "$cell element is cut short: '$line'"
        }
        lappend elements [list [lindex $words 0] [lrange $words 1 $count] [join [lrange $words [expr {$count + 1}] end]]]
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {[llength $elements] == 0} {
        error "subcircuit $cell holds no elements"
    }
    return [list $ports $elements]
}

proc phasenoise::netlist {} {
    variable cell
    set text [ngspice::netlist_text]
    return [elements $text $cell]
}

# Names of the elements reached from start, traced through every node but the ends.
proc phasenoise::feed_elements {elements start ends} {
    set reached [list $start]
    set taken {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach element $elements {
            lassign $element name nodes
            if {$name in $taken} continue
            foreach node $nodes {
                if {$node in $reached} {
                    lappend taken $name
                    foreach other $nodes {
                        if {$other ni $reached && $other ni $ends} {
                            lappend reached $other
                        }
                    }
                    set grown 1
                    break
                }
            }
        }
    }
    return $taken
}

# Elements of one part: all, ring (everything not fed from vctrl) or feed.
proc phasenoise::part {ports elements part} {
    variable feed_ends
    if {[lindex $ports 0] ne "vctrl"} {
        error "the cell's first port is [lindex $ports 0], not vctrl"
    }
    set feed [feed_elements $elements vctrl $feed_ends]
    if {[llength $feed] == 0} {
        error "nothing in the cell is fed from vctrl"
    }
    set chosen {}
    foreach element $elements {
        set in_feed [expr {[lindex $element 0] in $feed}]
        switch -- $part {
            all {lappend chosen $element}
            ring {if {!$in_feed} {lappend chosen $element}}
            feed {if {$in_feed} {lappend chosen $element}}
            default {error "part must be all, ring or feed, not '$part'"}
        }
    }
    return $chosen
}

# A subcircuit of the elements with the cell's ports and some inner nodes as extra ports.
# Every extra port must be a node of the elements.
proc phasenoise::subcircuit {ports elements name extra} {
    set lines [list ".subckt $name [join [concat $ports $extra]]"]
    set used {}
    foreach element $elements {
        lassign $element element_name nodes rest
        lappend lines "$element_name [join $nodes] $rest"
        lappend used {*}$nodes
    }
    foreach node $extra {
        if {$node ni $used} {
            error "node $node is not in the chosen part of the cell"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# BRANCHES
# A device whose drain and source both sit on held nodes (a ring pmos from ring_feed to its
# output) puts its channel noise into both at once, with opposite signs. Its output terminal
# is sensed on a branch of its own and its other terminal is held without a sense, so the
# branch can be weighted by the difference of the two nodes' ISFs. Every other terminal on a
# held node goes to that node's own branch.

# Branches as {key to from}: key is "from>to", or the node's own name for a branch from
# ground. The node listed later in nodes is the from side. A node without noisy terminals
# of its own gets no branch.
proc phasenoise::branches {elements nodes} {
    set own {}
    set pairs {}
    foreach element $elements {
        lassign $element name terminals
        set kind [string tolower [string index $name 0]]
        set channel [channel $name $terminals $nodes]
        set index -1
        foreach node $terminals {
            incr index
            if {$node ni $nodes} continue
            if {$channel ne "" && $index in {0 2}} continue
            if {$kind in {n r} && $node ni $own} {
                lappend own $node
            }
        }
        if {$channel ne ""} {
            lassign $channel to from
            set key "$from>$to"
            if {$key ni [lmap pair $pairs {lindex $pair 0}]} {
                lappend pairs [list $key $to $from]
            }
        }
    }
    set result {}
    foreach node $nodes {
        if {$node in $own} {
            lappend result [list $node $node ""]
        }
    }
    foreach pair [lsort -index 0 $pairs] {
        lappend result $pair
    }
    return $result
}

# For a device with drain and source on two different held nodes, {to from}; else "".
proc phasenoise::channel {name terminals nodes} {
    if {[string tolower [string index $name 0]] ne "n"} {
        return ""
    }
    set drain [lsearch -exact $nodes [lindex $terminals 0]]
    set source [lsearch -exact $nodes [lindex $terminals 2]]
    if {$drain < 0 || $source < 0 || $drain == $source} {
        return ""
    }
    if {$drain < $source} {
        return [list [lindex $nodes $drain] [lindex $nodes $source]]
    }
    return [list [lindex $nodes $source] [lindex $nodes $drain]]
}

# The ring part with a port for every branch and a direct port for each held node, in the
# order: cell ports, then for each branch its sensed node, then for each node its direct node.
proc phasenoise::branch_subcircuit {ports elements nodes name} {
    set branches [branches $elements $nodes]
    set lines {}
    foreach element $elements {
        lassign $element element_name terminals rest
        set channel [channel $element_name $terminals $nodes]
        set mapped {}
        set index -1
        foreach node $terminals {
            incr index
            if {$node ni $nodes} {
                lappend mapped $node
            } elseif {$channel ne "" && $index in {0 2}} {
                lassign $channel to from
                if {$node eq $to} {
                    lappend mapped [branch_node "$from>$to"]
                } else {
                    lappend mapped direct_$node
                }
            } elseif {$node in [lmap branch $branches {lindex $branch 0}]} {
                lappend mapped $node
            } else {
                lappend mapped direct_$node
            }
        }
        lappend lines "$element_name [join $mapped] $rest"
    }
    set extra [lmap branch $branches {branch_node [lindex $branch 0]}]
    foreach node $nodes {
        lappend extra direct_$node
    }
    return [list ".subckt $name [join [concat $ports $extra]]\n[join $lines \n]\n.ends $name" $branches]
}

proc phasenoise::branch_node {key} {
    set sides [split $key >]
    if {[llength $sides] == 1} {
        return $key
    }
    return "[lindex $sides 1]_from_[lindex $sides 0]"
}
