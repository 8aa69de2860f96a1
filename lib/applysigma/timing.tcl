namespace eval applysigma::timing {
    namespace export *

    variable keys {liberty netlist top from to edge delay slew load case dead}

    # CPU seconds for one sta run
    # A CPU-time limit and no wall-clock limit, because a loaded host must not
    # fail a run and sta, reading no input, can only hang in a busy loop.
    variable cpu_limit 300

    # delays, slews (ps) and loads (fF) printed with 4 digits agree to this
    variable tolerance 2e-4
}

# one timed path
proc applysigma::timing::run {settings dir} {
    variable keys
    variable cpu_limit
    if {[catch {dict size $settings}]} {
        fail timing-1 "settings '$settings' are not a dict"
    }
    foreach key $keys {
        if {![dict exists $settings $key]} {
            fail timing-2 "settings have no $key"
        }
    }
    foreach key [dict keys $settings] {
        if {$key ni $keys} {
            fail timing-3 "setting '$key' is not one of [join $keys {, }]"
        }
    }
    if {[auto_execok sta] eq ""} {
        fail timing-4 "sta is not on PATH"
    }

    # command line
    set command [list env]
    foreach key $keys {
        lappend command PATHS_[string toupper $key]=[dict get $settings $key]
    }
    lappend command sta -no_init -no_splash -exit [file join $::applysigma::root sta paths.tcl]
    write_atomic [file join $dir sta.cmd] "[join [lmap word $command {Quoted $word}]]\n"

    # run
    set log [file join $dir sta.log]
    file delete -- $log
    set limited [list sh -c {ulimit -t "$1" && shift && exec "$@"} sh $cpu_limit {*}$command]
    if {[catch {exec {*}$limited </dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDKILLED"} {
            set reason "was killed by [lindex $code 2] (the CPU limit is $cpu_limit s)"
        } elseif {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "exited with [lindex $code 2]"
        } else {
            set reason "failed: $message"
        }
        fail timing-5 "sta $reason, see $log[Tail $log]"
    }
    set text [read_text $log]
    if {[regexp -line {^\s*(Error|Warning)\M.*$} $text line]} {
        fail timing-6 "$log: $line"
    }
    set report [read_report $text]

    Agree $report $settings $log
    return $report
}

# report against the settings
proc applysigma::timing::Agree {report settings log} {
    variable tolerance
    foreach {key setting} {type delay from from to to edge edge} {
        if {[dict get $report $key] ne [dict get $settings $setting]} {
            fail timing-7 "$log: the path's $key is '[dict get $report $key]', the setting's\
                '[dict get $settings $setting]'"
        }
    }
    set type [dict get $report type]
    set stages [dict get $report stages]
    foreach live [Live $report [lindex $stages 0] $log] {
        if {abs([dict get $live input_slew] - [dict get $settings slew]) > $tolerance} {
            fail timing-8 "$log: [dict get $live instance] (when '[dict get $live when]') sees an input slew of\
                [dict get $live input_slew] ps, not the set [dict get $settings slew] ps"
        }
    }
    if {[dict get $settings dead] ne "keep"} {
        return
    }
    foreach stage $stages next [lrange $stages 1 end] {
        set slews [lmap live [Live $report $stage $log] {dict get $live slew}]
        set slew [tcl::mathfunc::$type {*}$slews]
        set which [dict get {max greatest min least} $type]
        if {abs([dict get $stage slew] - $slew) > $tolerance} {
            fail timing-9 "$log: [dict get $stage instance]/[dict get $stage to] carries a slew of\
                [dict get $stage slew] ps, not $slew ps, the $which of its live groups' [join $slews {, }] ps"
        }
        if {$next eq ""} {
            continue
        }
        foreach live [Live $report $next $log] {
            if {abs([dict get $live input_slew] - $slew) > $tolerance} {
                fail timing-10 "$log: [dict get $live instance] (when '[dict get $live when]') sees an input slew\
                    of [dict get $live input_slew] ps, not the $slew ps that\
                    [dict get $stage instance]/[dict get $stage to] carries"
            }
        }
    }
}

# the dcalc entries of a stage's live groups
proc applysigma::timing::Live {report stage log} {
    set entries [lmap live [dict get $report dcalc] {
        if {[dict get $live instance] ne [dict get $stage instance]} continue
        set live
    }]
    if {![llength $entries]} {
        fail timing-41 "$log: no live group of [dict get $stage instance]\
            [dict get $stage from] to [dict get $stage to] in the dcalc"
    }
    return $entries
}

# word for sh
proc applysigma::timing::Quoted {word} {
    if {[regexp {^[-A-Za-z0-9_./=:+,]+$} $word]} {
        return $word
    }
    return '[string map {' '\''} $word]'
}

# a log's first Error line, else its last lines
proc applysigma::timing::Tail {path} {
    if {[catch {read_text $path} text]} {
        return ""
    }
    if {[regexp -line {^\s*Error\M.*$} $text line]} {
        return ": $line"
    }
    set lines [lrange [split [string trimright $text] \n] end-9 end]
    return [expr {[llength $lines] ? "\n[join $lines \n]" : ""}]
}

# sta log as a dict
proc applysigma::timing::read_report {text} {
    variable tolerance
    set lines [split $text \n]
    set index 0

    # disabled arcs
    set disabled {}
    while {$index < [llength $lines] && [regexp {^disabled: (.*)$} [lindex $lines $index] -> fields]} {
        if {[catch {llength $fields} count] || $count != 6} {
            fail timing-11 "garbled disabled arc: [lindex $lines $index]"
        }
        lassign $fields instance from to sense when reason
        if {$reason ni {constant false default}} {
            fail timing-12 "unknown reason '$reason' for a disabled arc: [lindex $lines $index]"
        }
        lappend disabled [dict create instance $instance from $from to $to sense $sense \
            when $when reason $reason]
        incr index
    }
    set line [lindex $lines $index]
    if {![regexp {^disabled arcs: (\d+)$} $line -> count]} {
        fail timing-13 "no count of disabled arcs where '$line' is"
    }
    if {$count != [llength $disabled]} {
        fail timing-14 "$count disabled arcs counted, [llength $disabled] listed"
    }
    incr index

    # path header
    set header {}
    foreach {key pattern} {
        from {^Startpoint: (\S+) \(input port\)$}
        to {^Endpoint: (\S+) \(output port\)$}
        group {^Path Group: (\S+)$}
        type {^Path Type: (max|min)$}
    } {
        set line [lindex $lines $index]
        if {![regexp $pattern $line -> value]} {
            fail timing-15 "no [string map {from Startpoint to Endpoint group {Path Group} type {Path Type}} $key]\
                line where '$line' is"
        }
        dict set header $key $value
        incr index
    }
    while {[string trim [lindex $lines $index]] eq "" && $index < [llength $lines]} {
        incr index
    }

    # table
    set line [lindex $lines $index]
    if {![regexp -indices {^\s*(Cap)\s+(Slew)\s+(Delay)\s+(Time)\s+Description$} $line \
            -> cap slew delay time]} {
        fail timing-16 "no Cap Slew Delay Time Description header where '$line' is"
    }
    set columns [dict create [lindex $cap 1] cap [lindex $slew 1] slew [lindex $delay 1] delay \
        [lindex $time 1] time]
    set timeEnd [lindex $time 1]
    incr index
    if {![regexp {^-+$} [lindex $lines $index]]} {
        fail timing-17 "no rule under the table header, '[lindex $lines $index]'"
    }
    incr index
    set rows {}
    set arrival ""
    for {} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^-+$} $line]} {
            break
        }
        set row [Row $line $columns $timeEnd]
        if {[dict get $row kind] eq "arrival"} {
            set arrival [dict get $row time]
        } elseif {$arrival ne ""} {
            fail timing-18 "row after the data arrival time: $line"
        } else {
            lappend rows $row
        }
    }
    if {$index >= [llength $lines]} {
        fail timing-19 "the path table has no closing rule"
    }
    if {$arrival eq ""} {
        fail timing-20 "no data arrival time line in the path table"
    }
    incr index
    while {[string trim [lindex $lines $index]] eq "" && $index < [llength $lines]} {
        incr index
    }
    if {[lindex $lines $index] ne "(Path is unconstrained)"} {
        fail timing-21 "no '(Path is unconstrained)' where '[lindex $lines $index]' is"
    }
    incr index

    set stages [Stages $rows [dict get $header from] [dict get $header to]]
    set edge [dict get [lindex $rows 1] edge]

    # report_dcalc of the live groups, in runs of one instance a stage
    set sections {}
    for {} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^dcalc stage: (.*)$} $line -> fields]} {
            if {[catch {llength $fields} count] || $count != 7} {
                fail timing-22 "garbled dcalc stage line: $line"
            }
            lappend sections [list $fields {}]
        } elseif {[llength $sections]} {
            lset sections end 1 [linsert [lindex $sections end 1] end $line]
        } elseif {[string trim $line] ne ""} {
            fail timing-23 "line before the first dcalc stage: $line"
        }
    }
    set runs {}
    set previous ""
    foreach section $sections {
        set instance [lindex $section 0 0]
        if {![llength $runs] || $instance ne $previous} {
            lappend runs {}
        }
        lset runs end [linsert [lindex $runs end] end $section]
        set previous $instance
    }
    if {[llength $runs] != [llength $stages]} {
        fail timing-24 "[llength $runs] stages in the dcalc, [llength $stages] in the path"
    }
    set type [dict get $header type]
    set which [dict get {max greatest min least} $type]
    set dcalc {}
    set inEdge $edge
    foreach run $runs stage $stages {
        set delays {}
        foreach section $run {
            set live [Dcalc {*}$section $stage $inEdge]
            lappend dcalc $live
            lappend delays [dict get $live delay]
        }
        set delay [tcl::mathfunc::$type {*}$delays]
        if {abs($delay - [dict get $stage delay]) > $tolerance} {
            fail timing-39 "[dict get $stage instance] [dict get $stage from] to [dict get $stage to]:\
                the path's delay [dict get $stage delay] ps is not $delay ps, the $which of the live\
                groups' [join $delays {, }] ps"
        }
        set inEdge [dict get $stage edge]
    }

    dict create type [dict get $header type] from [dict get $header from] \
        to [dict get $header to] edge $edge arrival $arrival stages $stages \
        dcalc $dcalc disabled $disabled
}

# one row of the path table
# A number must end where its column's title ends, so none is read into the wrong column.
proc applysigma::timing::Row {line columns timeEnd} {
    set row [dict create cap "" slew "" delay "" time "" line $line]
    set description ""
    foreach range [regexp -all -inline -indices {\S+} $line] {
        lassign $range first last
        set word [string range $line $first $last]
        if {$last > $timeEnd} {
            set description [string range $line $first end]
            break
        }
        if {![dict exists $columns $last]} {
            fail timing-25 "'$word' is in no column: $line"
        }
        if {![Number $word]} {
            fail timing-26 "[dict get $columns $last] '$word' is not a number: $line"
        }
        dict set row [dict get $columns $last] $word
    }

    # description
    set edges {^ rise v fall}
    if {$description eq "data arrival time"} {
        dict set row kind arrival
        set needed {time}
    } elseif {[regexp {^([\^v]) input external delay$} $description -> symbol]} {
        dict set row kind external
        set needed {delay time}
    } elseif {[regexp {^([\^v]) (\S+) \((in|out)\)$} $description -> symbol name direction]} {
        set row [dict merge $row [dict create kind $direction name $name]]
        set needed {slew delay time}
    } elseif {[regexp {^([\^v]) (\S+)/([^/\s]+) \((\S+)\)$} $description -> symbol instance pin cell]} {
        set kind [expr {[dict get $row cap] eq "" ? "input" : "output"}]
        set row [dict merge $row [dict create kind $kind instance $instance pin $pin cell $cell]]
        set needed {slew delay time}
    } else {
        fail timing-27 "unknown row in the path table: $line"
    }
    if {[info exists symbol]} {
        dict set row edge [dict get $edges $symbol]
    }
    foreach field $needed {
        if {[dict get $row $field] eq ""} {
            fail timing-28 "no $field in the row: $line"
        }
    }
    return $row
}

proc applysigma::timing::Number {word} {
    regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $word
}

# cell stages of the rows
proc applysigma::timing::Stages {rows from to} {
    set kinds [lmap row $rows {dict get $row kind}]
    if {[llength $rows] < 5 || [lrange $kinds 0 1] ne {external in} || [lindex $kinds end] ne "out"} {
        fail timing-29 "the path table holds '[join $kinds { }]', not the external delay, the start\
            port, cell pins and the end port"
    }
    if {[dict get [lindex $rows 1] name] ne $from || [dict get [lindex $rows end] name] ne $to} {
        fail timing-30 "the path table runs from [dict get [lindex $rows 1] name] to\
            [dict get [lindex $rows end] name], the header from $from to $to"
    }
    set stages {}
    foreach {input output} [lrange $rows 2 end-1] {
        if {$output eq "" || [dict get $input kind] ne "input" || [dict get $output kind] ne "output"
                || [dict get $input instance] ne [dict get $output instance]
                || [dict get $input cell] ne [dict get $output cell]} {
            fail timing-31 "the path table does not pair an input pin with an output pin of one\
                cell at '[dict get $input line]'"
        }
        lappend stages [dict create instance [dict get $output instance] cell [dict get $output cell] \
            from [dict get $input pin] to [dict get $output pin] edge [dict get $output edge] \
            delay [dict get $output delay] slew [dict get $output slew] load [dict get $output cap]]
    }
    return $stages
}

# one live group's figures
proc applysigma::timing::Dcalc {fields lines stage inEdge} {
    variable tolerance
    lassign $fields instance from to fromEdge edge sense when
    set where "dcalc of $instance $from $fromEdge -> $to $edge (when '$when')"
    foreach key {instance from to edge} value [list $instance $from $to $edge] {
        if {$value ne [dict get $stage $key]} {
            fail timing-32 "$where: the path's stage has $key '[dict get $stage $key]'"
        }
    }
    if {$fromEdge ne $inEdge} {
        fail timing-33 "$where: the path's stage starts with a $inEdge edge"
    }
    set cells [lsearch -all -inline -regexp $lines {^Cell: }]
    if {$cells ne [list "Cell: [dict get $stage cell]"]} {
        fail timing-34 "$where: '[join $cells {, }]', not the cell [dict get $stage cell]"
    }

    # the arc's block, up to the dotted line
    set symbols {rise ^ fall v}
    set title "$from [dict get $symbols $fromEdge] -> $to [dict get $symbols $edge]"
    set first [lsearch -exact $lines $title]
    if {$first < 0} {
        fail timing-35 "$where: no '$title' arc"
    }
    set last [lsearch -start $first -regexp $lines {^\.+$}]
    if {$last < 0} {
        fail timing-36 "$where: the '$title' arc has no closing dotted line"
    }
    set block [lrange $lines $first $last]
    set result [dict create instance $instance from $from to $to from_edge $fromEdge edge $edge \
        sense $sense when $when]
    foreach {key pattern} {
        input_slew {input_net_transition = }
        load {total_output_net_capacitance = }
        delay {^Delay = }
        slew {^Slew = }
    } {
        set line [lsearch -inline -regexp $block $pattern]
        if {$line eq ""} {
            fail timing-37 "$where: no '[string trimleft $pattern ^]' line"
        }
        if {![regexp {=\s*(\S+)$} $line -> value] || ![Number $value]} {
            fail timing-38 "$where: $key is not a number: $line"
        }
        dict set result $key $value
    }
    if {abs([dict get $result load] - [dict get $stage load]) > $tolerance} {
        fail timing-40 "$where: load [dict get $result load] fF, the path's stage\
            [dict get $stage load] fF"
    }
    return $result
}
