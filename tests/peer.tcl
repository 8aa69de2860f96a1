package require json::write

namespace eval peer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [file join $root build peer bin python]
    variable script [file join $root tests peer.py]
}

if {[catch {package present applysigma}]} {
    set ::auto_path [linsert $::auto_path 0 [file join $peer::root lib]]
    package require applysigma
}

# tree as JSON

# a node of unknown kind goes out as an array of strings, so that peer.py
# rejects it rather than this dump dropping it
proc peer::json {nodes} {
    set items {}
    foreach node $nodes {
        switch -exact -- [lindex $node 0] {
            group {
                lassign $node - type arguments children
                lappend items "\[\"group\",[Quote $type],[Strings $arguments],[json $children]\]"
            }
            simple {
                lassign $node - name value quoted
                lappend items "\[\"simple\",[Quote $name],[Quote $value],[Flag $quoted]\]"
            }
            complex {
                lassign $node - name values quoted
                set flags [lmap flag $quoted {Flag $flag}]
                lappend items "\[\"complex\",[Quote $name],[Strings $values],[json::write array {*}$flags]\]"
            }
            define {
                lappend items "\[\"define\",[Strings [lindex $node 1]]\]"
            }
            comment {
                lappend items "\[\"comment\",[json::write string [lindex $node 1]]\]"
            }
            default {
                lappend items [json::write array-strings {*}$node]
            }
        }
    }
    json::write array {*}$items
}

# json::write string runs a string map of some seventy pairs, 14 us a call and
# most of the dump time of the AO library, so only text that needs escaping
# goes through it
proc peer::Quote {text} {
    if {[regexp {[\x00-\x1f"\\\x7f-\x9f]} $text]} {
        return [json::write string $text]
    }
    return "\"$text\""
}

proc peer::Strings {texts} {
    json::write array {*}[lmap text $texts {Quote $text}]
}

proc peer::Flag {flag} {
    if {$flag in {0 1}} {
        return $flag
    }
    Quote $flag
}

# comparison

proc peer::compare {written tree} {
    variable python
    if {![file executable $python]} {
        applysigma::fail peer-1 "no liberty-parser venv at $python, run make peer to create it"
    }
    set channel [file tempfile json_path peer.json]
    try {
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel [json $tree]
        close $channel
        return [run $written $json_path]
    } finally {
        catch {close $channel}
        file delete $json_path
    }
}

# exit is peer.py's exit code: 0 agree, 1 disagree, 2 missing or garbled input
proc peer::run {written json_path} {
    variable python
    variable script

    set error_channel [file tempfile error_path peer.err]
    close $error_channel
    try {
        set command [list $python $script $written $json_path 2> $error_path]
        if {[catch {open |$command r} channel]} {
            applysigma::fail peer-2 "cannot run $python: $channel"
        }
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                applysigma::fail peer-3 "$script did not finish: $message"
            }
            set status [lindex $code 2]
        }
        set error_channel [open $error_path]
        set errors [string trim [read $error_channel]]
        close $error_channel
    } finally {
        file delete $error_path
    }

    set lines [split [string trimright $output \n] \n]
    set summary [lindex $lines 0]
    set expected [dict get {0 {peer: agree *} 1 {peer: disagree *} 2 {peer: error: *}} \
        [expr {$status in {0 1 2} ? $status : 2}]]
    if {$status ni {0 1 2} || ![string match $expected $summary]} {
        applysigma::fail peer-4 "$script exited with $status and printed '$summary' $errors"
    }

    set counts {}
    foreach {- name agreed total} [regexp -all -inline {(\w+) (\d+)/(\d+)} $summary] {
        dict set counts $name [list $agreed $total]
    }
    if {$status < 2 && [dict size $counts] != 4} {
        applysigma::fail peer-5 "$script printed no counts in '$summary'"
    }
    dict create status [lindex {agree disagree error} $status] exit $status \
        summary $summary counts $counts differences [lrange $lines 1 end]
}
