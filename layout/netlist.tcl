# SPICE READER
proc read_subcircuits {path} {
    global subcircuits
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim [string tolower $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set subcircuits $current ports [lrange $words 2 end]
            dict set subcircuits $current elements {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lassign [split $word =] key value
                    dict set params $key $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            dict with subcircuits $current {
                lappend elements [list $first [lrange $nodes 0 end-1] $model $params]
            }
        }
    }
}

proc flatten {cell prefix netmap} {
    global subcircuits devices device_order
    foreach element [dict get $subcircuits $cell elements] {
        lassign $element name nodes model params
        set nets [lmap node $nodes {
            expr {[dict exists $netmap $node] ? [dict get $netmap $node] : "$prefix$node"}
        }]
        if {[string match sky130_fd_pr__* $model]} {
            dict set devices $prefix$name [dict create model $model nets $nets \
                w [dict get $params w] l [dict get $params l]]
            lappend device_order $prefix$name
        } else {
            set inner [dict create]
            foreach port [dict get $subcircuits $model ports] net $nets {
                dict set inner $port $net
            }
            flatten $model "$prefix$name/" $inner
        }
    }
}

# FLAT DEVICE LIST
# Paths and nets are lower case, and a net inside an instance is named instance/net.
set subcircuits [dict create]
set devices [dict create]
set device_order {}
foreach cell {skaref_sh skaref_ls skaref_switch skaref_hold skaref_guard} {
    read_subcircuits [file join $root cells $cell.spice]
}
set top_ports [dict get $subcircuits skaref_sh ports]
set top_map [dict create]
foreach port $top_ports {dict set top_map $port $port}
flatten skaref_sh "" $top_map
