package require Tcl 8.6

namespace eval applysigma {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
    variable written 0
}

# error with its id as errorcode
proc applysigma::fail {id message} {
    if {![regexp {^([a-z]+)-(\d+)$} $id -> prefix number]} {
        return -code error -errorcode {APPLYSIGMA FAIL 0} "applysigma-1: '$id' is not an error id"
    }
    return -code error -errorcode [list APPLYSIGMA [string toupper $prefix] $number] "$id: $message"
}

# atomic write
# The temporary name holds the host, the process and a count, so writers on
# several hosts sharing a build folder never meet.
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

foreach file {liberty kit deck cache pool arcs grid cell nominal edit report budget} {
    source [file join [file dirname [info script]] $file.tcl]
}

# stages call each other as liberty::parse_file, kit::models and so on
foreach namespace [namespace children ::applysigma] {
    namespace eval $namespace {namespace path ::applysigma}
}

package provide applysigma $applysigma::version
