# tests/xcheck/liberty.tcl -- a small Liberty reader for the cross-check and the
# report (independent of the writer in tcl/char.tcl).
#
#   xcheck::lib_read FILE          -> parse tree (list of nodes)
#   xcheck::lib_parse TEXT         -> same, from text
# A node is one of
#   {attr NAME VALUE}              simple attribute   name : value ;
#   {call NAME ARGS}               complex attribute  name (a, b, ...) ;
#   {group TYPE ARGS CHILDREN}     group              type (args) { ... }
# Strings lose their quotes; numbers stay text (Tcl reads them as numbers).
# Helpers below pick groups and attributes and turn tables into Tcl lists.

namespace eval xcheck {}

proc xcheck::lib_read {file} {
    set f [open $file]; set text [read $f]; close $f
    return [lib_parse $text]
}

proc xcheck::lib_tokens {text} {
    # comments and line continuations go first
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set toks {}
    set re {\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)}
    set i 0
    set n [string length $text]
    while {[regexp -start $i -indices $re $text all tok]} {
        set t [string range $text {*}$tok]
        if {[string index $t 0] eq "\""} { set t [list str [string range $t 1 end-1]] } else { set t [list tok $t] }
        lappend toks $t
        set i [expr {[lindex $all 1] + 1}]
        if {$i >= $n} break
    }
    if {[string trim [string range $text $i end]] ne ""} {
        error "xcheck: liberty: cannot read text near '[string range $text $i [expr {$i+40}]]'"
    }
    return $toks
}

proc xcheck::lib_parse {text} {
    variable T [lib_tokens $text]
    variable P 0
    set nodes [_lib_items]
    if {$P < [llength $T]} { error "xcheck: liberty: unexpected '[lindex $T $P 1]' at token $P" }
    return $nodes
}

proc xcheck::_lib_peek {} { variable T; variable P; return [lindex $T $P] }
# is the next token the punctuation mark C?
proc xcheck::_lib_at {c} {
    variable T; variable P
    set t [lindex $T $P]
    return [expr {[lindex $t 0] eq "tok" && [lindex $t 1] eq $c}]
}
proc xcheck::_lib_next {} { variable T; variable P; set t [lindex $T $P]; incr P; return $t }
proc xcheck::_lib_expect {what} {
    set t [_lib_next]
    if {[lindex $t 1] ne $what || [lindex $t 0] ne "tok"} { error "xcheck: liberty: expected '$what', got '[lindex $t 1]'" }
}

proc xcheck::_lib_items {} {
    variable T; variable P
    set out {}
    while {$P < [llength $T]} {
        if {[_lib_at "\}"]} break
        if {[_lib_at ";"]} { incr P; continue }
        set name [lindex [_lib_next] 1]
        set t [_lib_next]
        switch -- [lindex $t 1] {
            : {
                # value runs to ';' (or to a newline-less end of the group)
                set v {}
                while {$P < [llength $T] && ![_lib_at ";"] && ![_lib_at "\}"]} { lappend v [lindex [_lib_next] 1] }
                if {[_lib_at ";"]} { incr P }
                lappend out [list attr $name [join $v " "]]
            }
            ( {
                set args {}
                set cur {}
                while {1} {
                    set t [_lib_next]
                    if {$t eq {}} { error "xcheck: liberty: unterminated ( after $name" }
                    if {[lindex $t 0] eq "tok" && [lindex $t 1] eq ")"} break
                    if {[lindex $t 0] eq "tok" && [lindex $t 1] eq ","} { lappend args [join $cur " "]; set cur {}; continue }
                    lappend cur [lindex $t 1]
                }
                if {[llength $cur] || [llength $args]} { lappend args [join $cur " "] }
                if {[_lib_at "\{"]} {
                    incr P
                    set kids [_lib_items]
                    _lib_expect "\}"
                    lappend out [list group $name $args $kids]
                } else {
                    if {[_lib_at ";"]} { incr P }
                    lappend out [list call $name $args]
                }
            }
            default { error "xcheck: liberty: unexpected '[lindex $t 1]' after '$name'" }
        }
    }
    return $out
}

# --- access -----------------------------------------------------------------------

# Children of a node list that are groups of TYPE (optionally with first arg NAME).
proc xcheck::lib_groups {nodes type {name *}} {
    set out {}
    foreach n $nodes {
        if {[lindex $n 0] eq "group" && [lindex $n 1] eq $type && [string match $name [lindex $n 2 0]]} {
            lappend out $n
        }
    }
    return $out
}
# The one group of TYPE/NAME (error if none or several).
proc xcheck::lib_group {nodes type {name *}} {
    set g [lib_groups $nodes $type $name]
    if {[llength $g] != 1} { error "xcheck: liberty: [llength $g] groups $type ($name), wanted one" }
    return [lindex $g 0]
}
proc xcheck::lib_kids {group} { return [lindex $group 3] }
# Value of a simple attribute in a node list, or the default (error when no default).
proc xcheck::lib_attr {nodes name args} {
    foreach n $nodes {
        if {[lindex $n 0] eq "attr" && [lindex $n 1] eq $name} { return [lindex $n 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "xcheck: liberty: no attribute $name"
}
# Arguments of a complex attribute, or error.
proc xcheck::lib_call {nodes name} {
    foreach n $nodes {
        if {[lindex $n 0] eq "call" && [lindex $n 1] eq $name} { return [lindex $n 2] }
    }
    error "xcheck: liberty: no attribute $name()"
}
# A table group {index_1 index_2 values} as Tcl lists: idx1 idx2 rows (list of rows).
proc xcheck::lib_table {group} {
    set k [lib_kids $group]
    set num {apply {{s} { set o {}; foreach x [split [string map {" " ""} $s] ,] { if {$x ne ""} { lappend o $x } }; return $o }}}
    set t [dict create template [lindex $group 2 0]]
    foreach i {index_1 index_2} {
        if {![catch {lib_call $k $i} a]} { dict set t $i [{*}$num [lindex $a 0]] } else { dict set t $i {} }
    }
    set rows {}
    foreach r [lib_call $k values] { lappend rows [{*}$num $r] }
    dict set t values $rows
    return $t
}

# Units of a library group: seconds per time unit, farads per cap unit,
# watts per leakage unit, joules per internal-power unit (cap unit * voltage unit^2).
proc xcheck::lib_units {lib} {
    set k [lib_kids $lib]
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set parse [list apply {{s unit scale} {
        if {![regexp -nocase "^(\[0-9.eE+-\]*)(\[fpnum\]?)${unit}\$" [string trim $s] -> m p]} {
            error "xcheck: liberty: cannot read unit '$s' (want ...$unit)"
        }
        if {$m eq ""} { set m 1 }
        return [expr {$m * [dict get $scale [string tolower $p]]}]
    }}]
    set tu [{*}$parse [lib_attr $k time_unit] s $scale]
    set vu [{*}$parse [lib_attr $k voltage_unit] V $scale]
    set lu [{*}$parse [lib_attr $k leakage_power_unit] W $scale]
    set cl [lib_call $k capacitive_load_unit]
    set cu [expr {[lindex $cl 0] * [dict get $scale [string index [string tolower [lindex $cl 1]] 0]]}]
    return [dict create time $tu volt $vu leak $lu cap $cu energy [expr {$cu * $vu * $vu}]]
}
