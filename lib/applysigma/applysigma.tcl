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

# file text, gunzipped for .gz
proc applysigma::read_text {path {encoding utf-8}} {
    if {$encoding ni {utf-8 iso8859-1 binary}} {
        fail applysigma-4 "read_text: encoding '$encoding' is not utf-8, iso8859-1 or binary"
    }
    if {[file isdirectory $path]} {
        fail applysigma-5 "$path is a folder, not a file"
    }
    if {[catch {open $path rb} channel options]} {
        fail applysigma-6 "cannot read $path: [Reason $options $channel]"
    }
    try {
        set data [read $channel]
    } on error {message options} {
        fail applysigma-7 "cannot read $path: [Reason $options $message]"
    } finally {
        close $channel
    }
    if {[string match *.gz $path] && [catch {zlib gunzip $data} data]} {
        fail applysigma-8 "$path: cannot gunzip: $data"
    }
    if {$encoding eq "binary"} {
        return $data
    }
    return [encoding convertfrom $encoding $data]
}

# system's reason alone
proc applysigma::Reason {options message} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] >= 3} {
        return [lindex $code 2]
    }
    return $message
}

# atomic write
# The temporary name holds the host, the process and a count, so writers on
# several hosts sharing a build folder never meet.
proc applysigma::write_atomic {path data {translation auto}} {
    variable written
    if {$translation ni {auto binary iso8859-1}} {
        fail applysigma-2 "write_atomic: translation '$translation' is not auto, binary or iso8859-1"
    }
    if {[file isdirectory $path]} {
        fail applysigma-3 "cannot write $path: it is a folder"
    }
    set dir [file dirname $path]
    set above $dir
    while {![file exists $above] && [file dirname $above] ne $above} {
        set above [file dirname $above]
    }
    if {![file isdirectory $above]} {
        fail applysigma-12 "cannot write $path: $above is a file, not a folder"
    }
    if {[catch {file mkdir $dir} message options]} {
        fail applysigma-9 "cannot write $path: [Reason $options $message]"
    }
    set temporary [file join $dir [format ".%s.%s.%d.%d.tmp" [file tail $path] \
        [info hostname] [pid] [incr written]]]
    if {[catch {open $temporary w} channel options]} {
        fail applysigma-10 "cannot write $path: [Reason $options $channel]"
    }
    try {
        switch -- $translation {
            binary {fconfigure $channel -translation binary}
            iso8859-1 {fconfigure $channel -encoding iso8859-1 -translation lf}
        }
        puts -nonewline $channel $data
        close $channel
        file rename -force -- $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -- $temporary
        fail applysigma-11 "cannot write $path: [Reason $options $message]"
    }
    return $path
}

foreach file {liberty kit deck cache pool arcs grid cell records nominal edit report budget timing paths} {
    source [file join [file dirname [info script]] $file.tcl]
}

# stages call each other as liberty::parse_file, kit::models and so on
foreach namespace [namespace children ::applysigma] {
    namespace eval $namespace {namespace path ::applysigma}
}

package provide applysigma $applysigma::version
