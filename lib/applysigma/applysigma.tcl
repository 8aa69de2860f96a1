package require Tcl 8.6

namespace eval applysigma {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
    variable written 0
}

# every error of the package goes through here, with an id used once in the
# sources (prefix-number) and that id as its errorcode
proc applysigma::fail {id message} {
    if {![regexp {^([a-z]+)-(\d+)$} $id -> prefix number]} {
        return -code error -errorcode {APPLYSIGMA FAIL 0} "applysigma-1: '$id' is not an error id"
    }
    return -code error -errorcode [list APPLYSIGMA [string toupper $prefix] $number] "$id: $message"
}

# every file that a run writes goes through here: written under a name that
# no other host or process uses, then renamed over PATH, so a reader never
# meets half a file. TRANSLATION is auto, binary or iso8859-1.
proc applysigma::write_atomic {path data {translation auto}} {
    variable written
    if {[file isdirectory $path]} {
        fail applysigma-3 "write_atomic: $path is a folder"
    }
    set dir [file dirname $path]
    file mkdir $dir
    set temporary [file join $dir [format ".%s.%s.%d.%d.tmp" [file tail $path] \
        [info hostname] [pid] [incr written]]]
    try {
        set channel [open $temporary w]
        switch -- $translation {
            auto {}
            binary {fconfigure $channel -translation binary}
            iso8859-1 {fconfigure $channel -encoding iso8859-1 -translation lf}
            default {fail applysigma-2 "write_atomic: translation '$translation' is not auto, binary or iso8859-1"}
        }
        puts -nonewline $channel $data
        close $channel
        file rename -force -- $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -- $temporary
        return -options $options $message
    }
    return $path
}

foreach file {liberty kit deck pool arcs grid cell nominal edit report} {
    source [file join [file dirname [info script]] $file.tcl]
}

# stages call each other as liberty::parse_file, kit::models and so on
foreach namespace [namespace children ::applysigma] {
    namespace eval $namespace {namespace path ::applysigma}
}

package provide applysigma $applysigma::version
