package require Tcl 8.6

namespace eval applysigma {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
}

foreach file {liberty kit deck pool arcs nominal edit report} {
    source [file join [file dirname [info script]] $file.tcl]
}

# stages call each other as liberty::parse_file, kit::models and so on
foreach namespace [namespace children ::applysigma] {
    namespace eval $namespace {namespace path ::applysigma}
}

package provide applysigma $applysigma::version
