namespace eval applysigma::paths {
    namespace export *

    # limit of the requirements on a whole path
    variable limit_pct 10.0
    # FAx1 CON class
    variable carried_limit_pct 20.0
    # CON load tolerance
    variable carried_share 0.05
    # window past the ramp
    variable window_factor 3.0
    variable window_ps 100.0
    # start level tolerance
    variable level_share 0.1
    # stage mark in the report
    variable stage_mark_pct 15.0
}

# chains

# designs/chains.tcl, read in a safe interpreter:
# chain NAME -slew PS -load FF ?-senses {INSTANCE SENSE ...}? ?-case {PORT VALUE ...}?
# stress NAME, as chain
# receiver NAME -slew PS -load FF -driver INSTANCE -receiver INSTANCE
proc applysigma::paths::read_chains {path} {
    set text [read_text $path]
    set interp [interp create -safe]
    $interp eval {set ::chains {}}
    $interp eval {proc chain {name args} {lappend ::chains [list chain $name $args]}}
    $interp eval {proc stress {name args} {lappend ::chains [list stress $name $args]}}
    $interp eval {proc receiver {name args} {lappend ::chains [list receiver $name $args]}}
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        fail paths-1 "$path: $message"
    }
    set found [$interp eval {set ::chains}]
    interp delete $interp

    set chains {}
    set names {}
    foreach item $found {
        lassign $item kind name options
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || $name in $names} {
            fail paths-2 "$path: $kind name '$name' is not a new Verilog name"
        }
        lappend names $name
        if {[llength $options] % 2} {
            fail paths-3 "$path: $kind $name: options '$options' are not pairs"
        }
        set chain [dict create kind $kind name $name senses {} case {}]
        set allowed [dict get {chain {-slew -load -senses -case} stress {-slew -load -senses -case}
            receiver {-slew -load -driver -receiver}} $kind]
        foreach {option value} $options {
            if {$option ni $allowed} {
                fail paths-4 "$path: $kind $name: unknown option '$option'"
            }
            switch -exact -- $option {
                -slew {
                    if {![liberty::decimal $value] || !($value > 0)} {
                        fail paths-5 "$path: $kind $name: $option is '$value', not a positive number"
                    }
                }
                -load {
                    if {![liberty::decimal $value] || !($value >= 0)} {
                        fail paths-49 "$path: $kind $name: $option is '$value', not a number of fF"
                    }
                }
                -case {
                    if {[catch {dict size $value}]} {
                        fail paths-46 "$path: $kind $name: -case '$value' is not pairs"
                    }
                    dict for {port level} $value {
                        if {$level ni {0 1} || $port eq "in"} {
                            fail paths-50 "$path: $kind $name: -case holds $port at '$level'"
                        }
                    }
                }
                -senses {
                    if {[catch {dict size $value}]} {
                        fail paths-6 "$path: $kind $name: -senses '$value' is not pairs"
                    }
                    dict for {instance sense} $value {
                        if {$sense ni {positive_unate negative_unate}} {
                            fail paths-7 "$path: $kind $name: $instance has sense '$sense'"
                        }
                    }
                }
            }
            dict set chain [string range $option 1 end] $value
        }
        foreach option $allowed {
            if {$option ni {-senses -case} && ![dict exists $chain [string range $option 1 end]]} {
                fail paths-8 "$path: $kind $name has no $option"
            }
        }
        dict set chain netlist [file join [file dirname $path] $name.v]
        lappend chains $chain
    }
    if {![llength [lsearch -all -index 0 -exact $found chain]]} {
        fail paths-9 "$path names no chain"
    }
    return $chains
}

# structural Verilog, named connections
proc applysigma::paths::read_verilog {path top} {
    set text [regsub -all {//[^\n]*} [read_text $path] ""]
    set text [regsub -all {/\*.*?\*/} $text ""]
    if {![regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> name header body]} {
        fail paths-10 "$path: no module ... endmodule"
    }
    if {$name ne $top} {
        fail paths-11 "$path: module $name, expected $top"
    }
    set order [lmap port [split $header ,] {string trim $port}]
    set ports [dict create]
    set instances [dict create]
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|wire) (.+)$} $statement -> kind names]} {
            foreach net [split $names ,] {
                set net [string trim $net]
                if {![regexp {^[A-Za-z_]\w*$} $net]} {
                    fail paths-12 "$path: '$net' in '$statement' is not a scalar net"
                }
                if {$kind ne "wire"} {
                    dict set ports $net $kind
                }
            }
        } elseif {[regexp {^(\w+) (\w+) \((.*)\)$} $statement -> cell instance connections]} {
            if {[dict exists $instances $instance]} {
                fail paths-13 "$path: instance $instance twice"
            }
            set pins [dict create]
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $connection -> pin net]} {
                    fail paths-14 "$path: $instance: connection '[string trim $connection]' is not .PIN(NET)"
                }
                dict set pins $pin $net
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } else {
            fail paths-15 "$path: cannot read '$statement'"
        }
    }
    foreach port $order {
        if {![dict exists $ports $port]} {
            fail paths-16 "$path: port $port has no direction"
        }
    }
    return [dict create name $name ports $ports instances $instances]
}

# path stages between two ports
proc applysigma::paths::walk {design directions from to} {
    set stages {}
    set net $from
    set seen {}
    while {$net ne $to} {
        set next {}
        dict for {instance data} [dict get $design instances] {
            set cell [dict get $data cell]
            if {![dict exists $directions $cell]} {
                fail paths-17 "$instance: no pin directions of $cell"
            }
            dict for {pin wire} [dict get $data pins] {
                if {$wire ne $net || [dict get $directions $cell $pin] ne "input"} continue
                dict for {output outNet} [dict get $data pins] {
                    if {[dict get $directions $cell $output] ne "output"} continue
                    if {[Reaches $design $directions $outNet $to]} {
                        lappend next [dict create instance $instance cell $cell pin $pin output $output \
                            in $net out $outNet]
                    }
                }
            }
        }
        if {[llength $next] != 1} {
            fail paths-18 "[dict get $design name]: net $net reaches $to through [llength $next] pins, not one"
        }
        set stage [lindex $next 0]
        if {[dict get $stage instance] in $seen} {
            fail paths-19 "[dict get $design name]: the path passes [dict get $stage instance] twice"
        }
        lappend seen [dict get $stage instance]
        lappend stages $stage
        set net [dict get $stage out]
    }
    if {![llength $stages]} {
        fail paths-20 "[dict get $design name]: $from is $to"
    }
    return $stages
}

proc applysigma::paths::Reaches {design directions net to {depth 0}} {
    if {$net eq $to} {
        return 1
    }
    if {$depth > [dict size [dict get $design instances]]} {
        return 0
    }
    dict for {instance data} [dict get $design instances] {
        set cell [dict get $data cell]
        dict for {pin wire} [dict get $data pins] {
            if {$wire ne $net || [dict get $directions $cell $pin] ne "input"} continue
            dict for {output outNet} [dict get $data pins] {
                if {[dict get $directions $cell $output] eq "output"
                        && [Reaches $design $directions $outNet $to [expr {$depth + 1}]]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# side values

# stage states and side port values
# Of several state groups a min path takes the one whose written delay
# table for the edge has the least sum over its four corners.
proc applysigma::paths::sides {design stages records senses type edge {tables {}}} {
    set vector [dict create]
    set origin [dict create]
    set chosen {}
    set input $edge
    foreach stage $stages {
        set instance [dict get $stage instance]
        set cell [dict get $stage cell]
        set arc [lmap record $records {
            lassign $record key recordCell related output
            if {$recordCell ne $cell || $related ne [dict get $stage pin] || $output ne [dict get $stage output]} continue
            set record
        }]
        if {![llength $arc]} {
            fail paths-21 "$instance: $cell has no states from [dict get $stage pin] to [dict get $stage output]"
        }
        set found [lsort -unique [lmap record $arc {lindex $record 6}]]
        if {[llength $found] > 1} {
            if {![dict exists $senses $instance]} {
                fail paths-22 "$instance: [dict get $stage pin] to [dict get $stage output] of $cell is non-unate and the chain names no sense"
            }
            set sense [dict get $senses $instance]
        } else {
            set sense [lindex $found 0]
            if {[dict exists $senses $instance] && [dict get $senses $instance] ne $sense} {
                fail paths-23 "$instance: the chain names [dict get $senses $instance], the arc is $sense"
            }
        }
        set outEdge [Out_edge $sense $edge]
        set candidates [lmap record $arc {
            if {[lindex $record 6] ne $sense || [lindex $record 5] ne $outEdge} continue
            set record
        }]
        set slowest [lsearch -all -inline -exact -index 4 $candidates slowest]
        if {[llength $slowest] != 1} {
            fail paths-24 "$instance: $cell [dict get $stage pin] to [dict get $stage output] $sense $outEdge has [llength $slowest] default groups"
        }
        set record [lindex $slowest 0]
        if {$type eq "min"} {
            set best {}
            foreach candidate $candidates {
                set sum [Corners $tables $candidate]
                if {$best eq "" || $sum < [lindex $best 0]} {
                    set best [list $sum $candidate]
                }
            }
            set record [lindex $best 1]
        }

        # side pins to ports
        set state [lindex $record 7]
        set pins [dict get $design instances $instance pins]
        dict for {pin value} $state {
            if {![dict exists $pins $pin]} {
                fail paths-25 "$instance: side pin $pin of [lindex $record 0] is not connected"
            }
            set port [dict get $pins $pin]
            if {![dict exists $design ports $port] || [dict get $design ports $port] ne "input"} {
                fail paths-26 "$instance: side pin $pin is on net $port, not an input port"
            }
            if {[dict exists $vector $port] && [dict get $vector $port] != $value} {
                fail paths-27 "[dict get $design name] $type $input: no side vector reaches [lindex $record 0]\
                    at $instance, because $port=$value there and $port=[dict get $vector $port] at [dict get $origin $port]"
            }
            dict set vector $port $value
            dict set origin $port "$instance ([lindex $record 0])"
        }
        lappend chosen [dict merge $stage [dict create edge $edge out_edge $outEdge sense $sense \
            key [lindex $record 0] state $state when [lindex $record 9]]]
        set edge $outEdge
    }
    return [dict create stages $chosen vector $vector]
}

# stage states under -case
# A state without a group of its own takes the default group of its sense.
proc applysigma::paths::held {design stages records infos senses case edge} {
    set chosen {}
    foreach stage $stages {
        set instance [dict get $stage instance]
        set cell [dict get $stage cell]
        set pin [dict get $stage pin]
        set output [dict get $stage output]
        set info [dict get $infos $cell]
        set state [dict create]
        dict for {side net} [dict get $design instances $instance pins] {
            if {$side eq $pin || [dict get $info pins $side direction] ne "input"} continue
            if {![dict exists $case $net]} {
                fail paths-47 "$instance: side pin $side is on net $net, which -case does not hold"
            }
            dict set state $side [dict get $case $net]
        }
        set function [dict get $info pins $output function]
        set low [arcs::evaluate $function [dict merge $state [list $pin 0]]]
        set high [arcs::evaluate $function [dict merge $state [list $pin 1]]]
        if {$low == $high} {
            fail paths-48 "$instance: [State $state] holds $output of $cell, so $pin does not reach it"
        }
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        if {[dict exists $senses $instance] && [dict get $senses $instance] ne $sense} {
            fail paths-51 "$instance: the chain names [dict get $senses $instance], the held state gives $sense"
        }
        set outEdge [Out_edge $sense $edge]
        set record [State_record $records $cell $pin $output $sense $outEdge $state]
        if {$record eq ""} {
            set record [lindex [lmap candidate $records {
                lassign $candidate - recordCell related recordOutput group recordEdge recordSense
                if {$recordCell ne $cell || $related ne $pin || $recordOutput ne $output || $group ne "slowest"
                        || $recordSense ne $sense || $recordEdge ne $outEdge} continue
                set candidate
            }] 0]
        }
        if {$record eq ""} {
            fail paths-52 "$instance: $cell $pin to $output $sense $outEdge has no default group"
        }
        lappend chosen [dict merge $stage [dict create edge $edge out_edge $outEdge sense $sense \
            key [lindex $record 0] state $state when [lindex $record 9]]]
        set edge $outEdge
    }
    return [dict create stages $chosen vector $case]
}

proc applysigma::paths::Same_state {a b} {
    expr {[lsort -stride 2 $a] eq [lsort -stride 2 $b]}
}

# state group of one state, or none
proc applysigma::paths::State_record {records cell related output sense edge state} {
    foreach record $records {
        lassign $record - recordCell recordRelated recordOutput group recordEdge recordSense delayState
        if {$recordCell eq $cell && $recordRelated eq $related && $recordOutput eq $output && $group eq "fastest"
                && $recordEdge eq $edge && $recordSense eq $sense && [Same_state $delayState $state]} {
            return $record
        }
    }
    return {}
}

proc applysigma::paths::Out_edge {sense edge} {
    expr {$sense eq "positive_unate" ? $edge : ($edge eq "rise" ? "fall" : "rise")}
}

# side values of the cells off the path
# They hold the state their input capacitance was measured in, which also
# leaves no stack node floating at the operating point.
proc applysigma::paths::receivers {design stages infos chosen {case {}}} {
    set path [lmap stage $stages {dict get $stage instance}]
    set vector [dict get $chosen vector]
    set ports [dict get $design ports]
    dict for {instance data} [dict get $design instances] {
        if {$instance in $path} continue
        set info [dict get $infos [dict get $data cell]]
        set driven [lmap {pin net} [dict get $data pins] {
            if {[dict get $info pins $pin direction] ne "input"
                    || ([dict exists $ports $net] && [dict get $ports $net] eq "input")} continue
            set pin
        }]
        if {[llength $driven] != 1} {
            fail paths-43 "[dict get $design name]: $instance off the path receives [llength $driven] nets, not one"
        }
        set pin [lindex $driven 0]
        set side {}
        foreach arc [dict get $info arcs] {
            if {[dict get $arc related] eq $pin} {
                set side [dict get [lindex [dict get $arc states] 0] side]
                break
            }
        }
        dict for {other value} $side {
            set port [dict get $data pins $other]
            if {[dict exists $case $port]} continue
            if {[dict exists $vector $port] && [dict get $vector $port] != $value} {
                fail paths-44 "[dict get $design name]: $instance needs $port=$value, the path needs $port=[dict get $vector $port]"
            }
            dict set vector $port $value
        }
    }
    dict set chosen vector $vector
    return $chosen
}

# four-corner sum of a table
proc applysigma::paths::Corners {tables record} {
    set key [lindex $record 0]
    set edge [lindex $record 5]
    if {![dict exists $tables $key $edge]} {
        fail paths-28 "no written delay table for $key"
    }
    set rows [dict get $tables $key $edge]
    set sum 0.0
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        set sum [expr {$sum + [lindex $row 0] + [lindex $row end]}]
    }
    return $sum
}

# the cell group of a parsed library, or none
proc applysigma::paths::Cell {library cell} {
    foreach node $library {
        if {[liberty::kind $node] eq "group" && [lindex $node 1] eq "library"} {
            return [lindex [liberty::groups $node cell $cell] 0]
        }
    }
    return {}
}

# written delay tables by group key
proc applysigma::paths::group_tables {library records} {
    set result [dict create]
    foreach record $records {
        lassign $record key cell related output group edge sense delayState - when
        set node [Cell $library $cell]
        if {$node eq ""} continue
        set pin [liberty::find $node pin $output]
        set match [Groups $pin $related $sense $when]

        # else the slowest state's group
        if {![llength $match] && $group eq "slowest" && $when ne ""} {
            set own [State_record $records $cell $related $output $sense $edge $delayState]
            if {$own ne ""} {
                set match [Groups $pin $related $sense [lindex $own 9]]
            }
        }
        if {[llength $match] != 1} {
            fail paths-29 "$key: [llength $match] timing groups of $cell $related to $output, $sense, when '$when'"
        }
        foreach outEdge {rise fall} {
            set table [liberty::table [lindex [liberty::groups [lindex $match 0] cell_$outEdge] 0]]
            dict set result $key $outEdge [dict get $table values]
        }
    }
    return $result
}

# groups by pin, sense, when
proc applysigma::paths::Groups {pin related sense when} {
    set match {}
    foreach timing [liberty::groups $pin timing] {
        if {[liberty::unquote [liberty::attr $timing related_pin]] ne $related} continue
        if {[liberty::attr_or $timing timing_sense ""] ne $sense} continue
        if {[liberty::unquote [liberty::attr_or $timing when ""]] ne $when} continue
        lappend match $timing
    }
    return $match
}

# bench

# whole-chain bench deck
proc applysigma::paths::deck {context design infos chosen edge slew load stop levels} {
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set limits [dict get $context thresholds]
    set stages [dict get $chosen stages]
    set from [dict get [lindex $stages 0] in]
    set to [dict get [lindex $stages end] out]

    # netlists and instances
    set netlists {}
    set instances {}
    dict for {instance data} [dict get $design instances] {
        set cell [dict get $data cell]
        set info [dict get $infos $cell]
        set path [dict get $info netlist]
        if {[string first $path $netlists] < 0} {
            append netlists ".include \"$path\"\n"
        }
        set nets {}
        foreach port [dict get $info ports] {
            switch -exact -- $port {
                VDD {lappend nets vdd}
                VSS {lappend nets vss}
                default {
                    if {[dict exists $data pins $port]} {
                        set net [dict get $data pins $port]
                        if {[string tolower $net] in {vdd vss 0 gnd}} {
                            fail paths-30 "$instance: net $net is a supply name"
                        }
                        lappend nets $net
                    } elseif {[dict get $info pins $port direction] eq "output"} {
                        lappend nets nc_${instance}_$port
                    } else {
                        fail paths-31 "$instance: input $port of $cell is not connected"
                    }
                }
            }
        }
        lappend instances "x$instance [join $nets] $cell"
    }

    # input edge and ports
    set rising [expr {$edge eq "rise"}]
    set sources [list "vin $from 0 pwl([deck::pwl [dict get $context waveform $edge] $slew $vdd $rising])"]
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "input" || $port eq $from} continue
        set value [expr {[dict exists $chosen vector $port] ? [dict get $chosen vector $port] : 0}]
        lappend sources "v_$port $port 0 [expr {$value ? $vdd : 0}]"
    }

    # nets at their levels before the edge
    set nodesets [lmap {net level} $levels {
        format ".nodeset v(%s)=%s" $net [expr {$level ? $vdd : 0}]
    }]

    # measurements at the last crossing, past any coupling glitch
    set measures {}
    set k 0
    foreach stage $stages {
        set inEdge [dict get $stage edge]
        set outEdge [dict get $stage out_edge]
        set inLevel [expr {[dict get $limits input_threshold_pct_$inEdge] / 100.0 * $vdd}]
        set outLevel [expr {[dict get $limits output_threshold_pct_$outEdge] / 100.0 * $vdd}]
        set low [expr {[dict get $limits slew_lower_threshold_pct_$outEdge] / 100.0 * $vdd}]
        set high [expr {[dict get $limits slew_upper_threshold_pct_$outEdge] / 100.0 * $vdd}]
        lassign [expr {$outEdge eq "rise" ? [list $low $high] : [list $high $low]}] first second
        set in [dict get $stage in]
        set out [dict get $stage out]
        lappend measures \
            "meas tran d$k trig v($in) val=$inLevel $inEdge=LAST targ v($out) val=$outLevel $outEdge=LAST" \
            "meas tran t$k trig v($out) val=$first $outEdge=LAST targ v($out) val=$second $outEdge=LAST"
        incr k
    }
    set inLevel [expr {[dict get $limits input_threshold_pct_$edge] / 100.0 * $vdd}]
    set lastEdge [dict get [lindex $stages end] out_edge]
    set outLevel [expr {[dict get $limits output_threshold_pct_$lastEdge] / 100.0 * $vdd}]
    lappend measures "meas tran dpath trig v($from) val=$inLevel $edge=1 targ v($to) val=$outLevel $lastEdge=LAST"
    set start [string trimright [lindex [deck::pwl [dict get $context waveform $edge] $slew $vdd $rising] 2] p]
    set before [format %.6gp [expr {$start / 2.0}]]
    set k 0
    foreach net [Nets $stages] {
        lappend measures "meas tran l$k find v($net) at=$before"
        incr k
    }

    return [deck::fill [deck::template path.sp] [dict create \
        NAME "[dict get $design name] $edge" \
        OPTIONS [file join $::applysigma::root decks options.sp] \
        MODELS [kit::models [dict get $corner process]] NETLISTS [string trimright $netlists] \
        TEMP [dict get $corner temp] VDD $vdd SOURCES [join $sources \n] \
        INSTANCES [join $instances \n] LOADS "cend $to 0 [format %.6g $load]f" \
        NODESETS [join $nodesets \n] OSDI [kit::osdi] STOP [format %.6gp $stop] MAXSTEP [format %.6gp [expr {$stop / 50.0}]] \
        MEASURES [join $measures \n]]]
}

# net levels before the edge
proc applysigma::paths::Levels {design infos inputs} {
    set levels [dict create]
    dict for {port direction} [dict get $design ports] {
        if {$direction eq "input"} {
            dict set levels $port [expr {[dict exists $inputs $port] ? [dict get $inputs $port] : 0}]
        }
    }
    set instances [dict get $design instances]
    for {set round 0} {$round <= [dict size $instances]} {incr round} {
        set open 0
        dict for {instance data} $instances {
            set info [dict get $infos [dict get $data cell]]
            set state [dict create]
            set known 1
            dict for {pin net} [dict get $data pins] {
                if {[dict get $info pins $pin direction] ne "input"} continue
                if {![dict exists $levels $net]} {
                    set known 0
                    break
                }
                dict set state $pin [dict get $levels $net]
            }
            dict for {pin data} [dict get $info pins] {
                if {[dict get $data direction] ne "output"} continue
                set net [expr {[dict exists $instances $instance pins $pin] ?
                    [dict get $instances $instance pins $pin] : "nc_${instance}_$pin"}]
                if {!$known} {
                    incr open
                    continue
                }
                dict set levels $net [arcs::evaluate [dict get $data function] $state]
            }
        }
        if {!$open} {
            return $levels
        }
    }
    fail paths-42 "[dict get $design name]: $open outputs have inputs that no port reaches"
}

# the path's nets in order, its input first
proc applysigma::paths::Nets {stages} {
    list [dict get [lindex $stages 0] in] {*}[lmap stage $stages {dict get $stage out}]
}

# {NET VOLTS ...} of nets at their logic levels
proc applysigma::paths::Expected {levels nets vdd} {
    concat {*}[lmap net $nets {list $net [expr {[dict get $levels $net] ? $vdd : 0.0}]}]
}

# bench results in ps
proc applysigma::paths::reader {count derate vdd expected dir} {
    variable level_share
    set names [list dpath]
    for {set k 0} {$k < $count} {incr k} {
        lappend names d$k t$k
    }
    for {set k 0} {$k < [llength $expected] / 2} {incr k} {
        lappend names l$k
    }
    set values [deck::results $dir $names]
    set k 0
    set limit [expr {$level_share * $vdd}]
    foreach {net volts} $expected {
        if {abs([dict get $values l$k] - $volts) > $limit} {
            fail paths-45 "net $net starts at [dict get $values l$k] V, not at $volts V, in $dir"
        }
        incr k
    }
    set stages {}
    for {set k 0} {$k < $count} {incr k} {
        lappend stages [list [expr {[dict get $values d$k] * 1e12}] \
            [expr {[dict get $values t$k] * 1e12 / $derate}]]
    }
    return [list [expr {[dict get $values dpath] * 1e12}] $stages]
}

# comparison

# signed path error in percent
proc applysigma::paths::error_pct {timed simulated} {
    foreach value [list $timed $simulated] {
        if {![liberty::decimal $value]} {
            fail paths-32 "path delay '$value' is not a number"
        }
    }
    if {!($simulated > 0)} {
        fail paths-33 "transistor-level path delay $simulated ps is not positive"
    }
    return [expr {100.0 * ($timed - $simulated) / $simulated}]
}

proc applysigma::paths::misses {timed simulated {limit ""}} {
    variable limit_pct
    if {$limit eq ""} {
        set limit $limit_pct
    }
    expr {abs([error_pct $timed $simulated]) > $limit}
}

# FAx1 stages off the tables
proc applysigma::paths::carried_stages {library design stages load} {
    variable carried_share
    set found {}
    foreach stage $stages {
        set cell [dict get $stage cell]
        set function [lindex [split $cell _] 0]
        set output [dict get $stage output]
        if {![dict exists $::applysigma::nominal::carried $function $output]} continue
        lassign [dict get $::applysigma::nominal::carried $function $output] other ceiling
        set pins [dict get $design instances [dict get $stage instance] pins]
        set own [Net_load $library $design [dict get $stage out] $load]
        set held [expr {[dict exists $pins $other] ? [Net_load $library $design [dict get $pins $other] $load] : 0.0}]
        set table [expr {min($own, [dict get [input_capacitance $library $cell $ceiling] whole])}]
        if {abs($held - $table) > $carried_share * $table} {
            lappend found [dict create instance [dict get $stage instance] pin $other load $held table $table]
        }
    }
    return $found
}

# written load of a net
proc applysigma::paths::Net_load {library design net load} {
    set total [expr {$net eq "out" ? $load : 0.0}]
    dict for {instance data} [dict get $design instances] {
        dict for {pin other} [dict get $data pins] {
            if {$other ne $net} continue
            set group [Cell $library [dict get $data cell]]
            if {$group eq ""} {
                fail paths-53 "no cell [dict get $data cell] in the library"
            }
            if {[liberty::attr [liberty::find $group pin $pin] direction] ne "input"} continue
            set total [expr {$total + [dict get [input_capacitance $library [dict get $data cell] $pin] whole]}]
        }
    }
    return $total
}

# one corner

# designs, cells and states of a corner
proc applysigma::paths::prepare {options} {
    foreach key {corner limits liberty characterised states chains build} {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            fail paths-34 "paths needs the option $key"
        }
    }
    set corner [kit::corner [dict get $options limits] [dict get $options corner]]
    set build [file join [file normalize [dict get $options build]] [dict get $corner name]]
    nominal::writable $build

    set chains [read_chains [dict get $options chains]]
    set designs [dict create]
    set cells {}
    foreach chain $chains {
        set name [dict get $chain name]
        set design [read_verilog [dict get $chain netlist] $name]
        dict set designs $name $design
        dict for {instance data} [dict get $design instances] {
            lappend cells [dict get $data cell]
        }
    }
    # every cell of the states file
    foreach record [arcs::read_states [dict get $options states]] {
        lappend cells [lindex $record 1]
    }
    set cells [lsort -unique $cells]
    set infos [dict create]
    set directions [dict create]
    foreach cell $cells {
        set info [nominal::cell_info $cell $corner [file join $::applysigma::root build]]
        dict set infos $cell $info
        dict for {pin data} [dict get $info pins] {
            dict set directions $cell $pin [dict get $data direction]
        }
    }
    set fields [kit::header $cells [dict get $corner process]]
    set context [dict create corner $corner build $build cache {} \
        jobs [expr {[dict exists $options jobs] ? [dict get $options jobs] : 1}] \
        thresholds [deck::thresholds $fields] \
        waveform [dict create rise [deck::waveform $fields rise] fall [deck::waveform $fields fall]]]
    set records [arcs::read_states [dict get $options states] [nominal::functions [dict values $infos]]]
    set library [liberty::parse_file [dict get $options characterised]]
    set written [Cell_names [liberty::parse_file [dict get $options liberty]]]
    return [dict create corner $corner context $context chains $chains designs $designs \
        infos $infos directions $directions records $records library $library written $written \
        tables [group_tables $library $records] liberty [dict get $options liberty] \
        characterised [dict get $options characterised]]
}

proc applysigma::paths::Cell_names {tree} {
    lsort [lmap cell [liberty::groups [liberty::library $tree] cell] {
        liberty::unquote [lindex [liberty::args $cell] 0]
    }]
}

# left-out cells of a design
proc applysigma::paths::left_out {design written} {
    lsort -unique [lmap data [dict values [dict get $design instances]] {
        set cell [dict get $data cell]
        if {$cell in $written} continue
        set cell
    }]
}

# every chain, type and edge
proc applysigma::paths::run {run} {
    variable window_factor
    variable window_ps
    variable limit_pct
    variable carried_limit_pct
    set context [dict get $run context]
    set corner [dict get $run corner name]
    set build [dict get $context build]

    set cases {}
    set jobs {}
    foreach chain [dict get $run chains] {
        if {[dict get $chain kind] eq "receiver"} continue
        set name [dict get $chain name]
        set design [dict get $run designs $name]
        set stages [walk $design [dict get $run directions] in out]
        set carried [carried_stages [dict get $run library] $design $stages [dict get $chain load]]
        set limit [expr {[llength $carried] ? $carried_limit_pct : $limit_pct}]
        set left [left_out $design [dict get $run written]]
        set liberty [dict get $run [expr {[llength $left] ? "characterised" : "liberty"}]]
        foreach type {max min} {
            foreach edge {rise fall} {
                set id $name-$type-$edge
                set held [dict get $chain case]
                if {[dict size $held]} {
                    set stated [held $design $stages [dict get $run records] [dict get $run infos] \
                        [dict get $chain senses] $held $edge]
                } else {
                    set stated [sides $design $stages [dict get $run records] [dict get $chain senses] \
                        $type $edge [dict get $run tables]]
                }
                set chosen [receivers $design $stages [dict get $run infos] $stated $held]
                set case [dict get $chosen vector]
                dict for {port direction} [dict get $design ports] {
                    if {$direction eq "input" && $port ne "in" && ![dict exists $case $port]} {
                        dict set case $port 0
                    }
                }
                set settings [dict create liberty $liberty netlist [dict get $chain netlist] \
                    top $name from in to out edge $edge delay $type slew [dict get $chain slew] \
                    load [dict get $chain load] case $case dead keep]
                set timed [timing::run $settings [file join $build sta $id]]
                Same $id $chosen $timed
                set plain [timing::run [dict replace $settings dead plain] [file join $build sta $id-plain]]

                set ramp [deck::ramp_end_ps [dict get $context waveform rise] [dict get $chain slew]]
                set stop [expr {$ramp + $window_factor * [dict get $timed arrival] + $window_ps}]
                set dir [file join $build runs $id]
                set levels [Levels $design [dict get $run infos] [dict merge $case [list in [expr {$edge eq "fall"}]]]]
                set text [deck $context $design [dict get $run infos] $chosen $edge \
                    [dict get $chain slew] [dict get $chain load] $stop $levels]
                set vdd [dict get $context corner vdd]
                set expected [Expected $levels [Nets $stages] $vdd]
                lappend jobs [dict create name $id dir $dir deck [deck::write $dir path.sp $text] points 1 \
                    reader [list ::applysigma::paths::reader [llength $stages] \
                        [dict get $context thresholds slew_derate_from_library] $vdd $expected]]
                lappend cases [dict create id $id chain $name type $type edge $edge corner $corner \
                    kind [dict get $chain kind] limit $limit carried $carried left_out $left \
                    cells [lsort -unique [lmap stage $stages {dict get $stage cell}]] \
                    chosen $chosen timed $timed plain [dict get $plain arrival]]
            }
        }
    }
    set results [pool::run "$corner paths" $jobs -jobs [dict get $context jobs]]

    set outcome {}
    foreach case $cases {
        lassign [dict get $results [dict get $case id]] path stages
        dict set case simulated $path
        dict set case simulated_stages $stages
        dict set case error [error_pct [dict get $case timed arrival] $path]
        dict set case missed [misses [dict get $case timed arrival] $path [dict get $case limit]]
        lappend outcome $case
    }
    return $outcome
}

# same stages in OpenSTA
proc applysigma::paths::Same {id chosen timed} {
    set ours [lmap stage [dict get $chosen stages] {
        list [dict get $stage instance] [dict get $stage pin] [dict get $stage output] [dict get $stage out_edge]
    }]
    set theirs [lmap stage [dict get $timed stages] {
        list [dict get $stage instance] [dict get $stage from] [dict get $stage to] [dict get $stage edge]
    }]
    if {$ours ne $theirs} {
        fail paths-35 "$id: OpenSTA's path {$theirs} is not the bench's {$ours}"
    }
}

# receiver bench

# written input capacitance
proc applysigma::paths::input_capacitance {library cell pin} {
    set group [Cell $library $cell]
    if {$group eq ""} {
        fail paths-37 "no cell $cell in the library"
    }
    set node [liberty::find $group pin $pin]
    set result [dict create whole [liberty::attr $node capacitance]]
    foreach edge {rise fall} {
        set range [liberty::complex_values $node ${edge}_capacitance_range]
        if {[llength $range] != 2 || ![liberty::decimal [lindex $range 0]]
                || ![liberty::decimal [lindex $range 1]]} {
            fail paths-36 "$cell $pin: ${edge}_capacitance_range is ($range)"
        }
        dict set result $edge $range
    }
    return $result
}

# driver into real and lumped loads
proc applysigma::paths::receiver {run bench} {
    set context [dict get $run context]
    set name [dict get $bench name]
    set design [dict get $run designs $name]
    set stages [walk $design [dict get $run directions] in out]
    set driver [dict get $bench driver]
    set receiver [dict get $bench receiver]
    if {[dict get [lindex $stages 0] instance] ne $driver || [dict get [lindex $stages 1] instance] ne $receiver} {
        fail paths-38 "$name: the path runs through [lmap stage $stages {dict get $stage instance}], not $driver and $receiver"
    }
    set cell [dict get $design instances $receiver cell]
    set pin [dict get [lindex $stages 1] pin]
    set caps [input_capacitance [dict get $run library] $cell $pin]

    set lumped $design
    dict unset lumped instances $receiver
    set jobs {}
    set cases {}
    set derate [dict get $context thresholds slew_derate_from_library]
    foreach edge {rise fall} {
        set chosen [receivers $design $stages [dict get $run infos] \
            [sides $design $stages [dict get $run records] {} max $edge]]
        set outEdge [dict get [lindex [dict get $chosen stages] 0] out_edge]
        set alone [dict replace $chosen stages [lrange [dict get $chosen stages] 0 0]]
        set loads [list real [dict get $bench load] whole [dict get $caps whole] \
            half [lindex [dict get $caps $outEdge] 0]]
        set inputs [dict merge [dict get $chosen vector] [list in [expr {$edge eq "fall"}]]]
        set vdd [dict get $context corner vdd]
        foreach {kind load} $loads {
            set id $name-$edge-$kind
            if {$kind eq "real"} {
                set levels [Levels $design [dict get $run infos] $inputs]
                set text [deck $context $design [dict get $run infos] $chosen $edge [dict get $bench slew] $load 2000.0 $levels]
                set count 2
                set nets [Nets $stages]
            } else {
                set levels [Levels $lumped [dict get $run infos] $inputs]
                set text [deck $context $lumped [dict get $run infos] $alone $edge [dict get $bench slew] $load 2000.0 $levels]
                set count 1
                set nets [Nets [lrange $stages 0 0]]
            }
            set expected [Expected $levels $nets $vdd]
            set dir [file join [dict get $context build] runs $id]
            lappend jobs [dict create name $id dir $dir deck [deck::write $dir path.sp $text] points 1 \
                reader [list ::applysigma::paths::reader $count $derate $vdd $expected]]
            lappend cases [list $edge $outEdge $kind $load $id]
        }
    }
    set results [pool::run "[dict get $run corner name] receiver" $jobs -jobs [dict get $context jobs]]
    set rows {}
    foreach item $cases {
        lassign $item edge outEdge kind load id
        lassign [lindex [dict get $results $id] 1 0] delay transition
        lappend rows [dict create edge $edge out_edge $outEdge kind $kind load $load delay $delay transition $transition]
    }
    return [dict create name $name driver [dict get $design instances $driver cell] \
        pin [dict get [lindex $stages 0] pin] receiver $cell caps $caps rows $rows]
}

# every corner

# every corner, then the report
proc applysigma::paths::main {options} {
    variable limit_pct
    set corners [dict get $options corners]
    if {![llength $corners]} {
        set corners [lmap corner [kit::corners [dict get $options limits]] {dict get $corner name}]
    }
    set build [file normalize [dict get $options build]]
    pool::reset
    set cases {}
    set unbacked {}
    set untimed {}
    set benches {}
    foreach corner $corners {
        set liberty [file join [dict get $options lib] $corner applysigma_asap7_$corner.lib]
        set characterised [file join [dict get $options characterised] $corner applysigma_asap7_$corner.lib]
        set states [file join [dict get $options states] $corner states.tcl]
        foreach path [list $liberty $characterised $states] {
            if {![file readable $path]} {
                fail paths-39 "$corner: no file $path"
            }
        }
        set settings [dict create corner $corner limits [dict get $options limits] liberty $liberty \
            characterised $characterised states $states chains [dict get $options chains] build $build jobs [dict get $options jobs]]
        set run [prepare $settings]
        lappend cases {*}[run $run]
        lappend unbacked {*}[unbacked $corner [Cell_names [dict get $run library]] [dict get $run written] $cases]
        lappend untimed {*}[untimed $corner [dict get $run written] $cases]
        foreach bench [dict get $run chains] {
            if {[dict get $bench kind] eq "receiver"} {
                lappend benches [dict merge [receiver $run $bench] [dict create corner $corner]]
            }
        }
    }
    budget::write_stats [file join $build stats.tcl] [pool::counts]
    write_atomic [dict get $options report] [report $cases $benches [dict get $options command]]

    set missed [lmap case $cases {
        if {![dict get $case missed] || [llength [dict get $case left_out]]} continue
        format "%s %s (%+.1f%%, limit %g%%)" [dict get $case corner] [dict get $case id] [dict get $case error] \
            [dict get $case limit]
    }]
    puts [join [pool::stats] \n]
    puts "paths: [llength $cases] paths, [llength $missed] past their limit, report in [dict get $options report]"
    set problems {}
    if {[llength $missed]} {
        lappend problems paths-40 "[llength $missed] of [llength $cases] paths past their limit against the transistor run:\
            [join $missed {, }]"
    }
    if {[llength $unbacked]} {
        lappend problems paths-54 "left out of the written library, with no timed path past its limit: [join $unbacked {, }]"
    }
    if {[llength $untimed]} {
        lappend problems paths-55 "written cells on no gated path: [join $untimed {, }]"
    }
    if {[llength $problems]} {
        fail [lindex $problems 0] [join [list [lindex $problems 1] {*}[lmap {id message} [lrange $problems 2 end] {
            string cat $id ": " $message
        }]] \n]
    }
    return $cases
}

# left-out cells with no miss
proc applysigma::paths::unbacked {corner characterised written cases} {
    lmap cell $characterised {
        if {$cell in $written} continue
        set backed 0
        foreach case [Blamed $cases $corner $cell] {
            if {[dict get $case missed]} {
                set backed 1
            }
        }
        if {$backed} continue
        string cat $cell " at " $corner
    }
}

# paths that speak for a left-out cell
proc applysigma::paths::Blamed {cases corner cell} {
    set through {}
    set alone {}
    foreach case $cases {
        if {[dict get $case corner] ne $corner || $cell ni [dict get $case left_out]} continue
        lappend through $case
        if {[llength [dict get $case left_out]] == 1} {
            lappend alone $case
        }
    }
    expr {[llength $alone] ? $alone : $through}
}

# worst path of each left-out cell
proc applysigma::paths::worst_left {cases} {
    set keys {}
    foreach case $cases {
        foreach cell [dict get $case left_out] {
            lappend keys [list [dict get $case corner] $cell]
        }
    }
    set left [dict create]
    foreach key [lsort -unique $keys] {
        set worst {}
        foreach case [Blamed $cases {*}$key] {
            set share [expr {abs([dict get $case error]) / [dict get $case limit]}]
            if {$worst eq "" || $share > [lindex $worst 0]} {
                set worst [list $share $case]
            }
        }
        dict set left $key [lindex $worst 1]
    }
    return $left
}

# written cells on no gated stage
proc applysigma::paths::untimed {corner written cases} {
    set timed {}
    foreach case $cases {
        if {[dict get $case corner] eq $corner && ![llength [dict get $case left_out]]} {
            lappend timed {*}[dict get $case cells]
        }
    }
    lmap cell $written {
        if {$cell in $timed} continue
        string cat $cell " at " $corner
    }
}

# reports/paths.md
proc applysigma::paths::report {cases benches command} {
    variable limit_pct
    variable carried_limit_pct
    variable carried_share
    set commit [expr {[catch {exec git -C $::applysigma::root rev-parse --short HEAD 2>@1} hash] ? "none" : $hash}]
    set header [list "| Corner | Chain | Path | Input edge | OpenSTA ps | ngspice ps | Error % | Limit % | OpenSTA, dead arcs kept ps | Error % |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set lines [list "# Timed paths against transistor-level runs" "" \
        "Generated by `$command` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC at commit $commit,\
        with uncommitted changes if any. Every figure below comes from that run." "" \
        "Each chain of designs/chains.tcl is timed by OpenSTA with `report_checks` and simulated whole in ngspice\
        with the same input slew, end load and side inputs. For a max path the side inputs hold the slowest state of the edge that each stage sees,\
        and for a min path the fastest, as liberty/CORNER/states.tcl gives them, except in chains with `-case`, whose side inputs hold\
        its levels on both path types. Arcs made dead by the side constants are disabled in OpenSTA.\
        The error is (OpenSTA - ngspice) / ngspice. The limit is $limit_pct% on the whole path, and $carried_limit_pct% where an FAx1 on the path\
        has a CON load more than [format %g [expr {100.0 * $carried_share}]]% away from the one that SN's tables hold (the class below).\
        The last two columns time the same path in OpenSTA without disabling the dead arcs, as OpenSTA 3.1.0 times it\
        under set_case_analysis alone. A chain that holds a cell left out of the written library at its corner\
        (a row KEY:liberty:CELL/CORNER/present of signoff/pending) is timed on the library of every committed cell file,\
        is marked left out and is not held to its limit." "" {*}$header]
    set worst {}
    set stress {}
    set classed [dict create]
    set left [worst_left $cases]
    foreach case $cases {
        set marks {}
        if {[dict get $case missed]} {
            lappend marks miss
        }
        if {[llength [dict get $case left_out]]} {
            lappend marks "left out"
        }
        set row [format "| %s | %s | %s | %s | %.1f | %.1f | %+.1f%s | %g | %.1f | %+.1f |" [dict get $case corner] \
            [dict get $case chain] [dict get $case type] [dict get $case edge] [dict get $case timed arrival] \
            [dict get $case simulated] [dict get $case error] \
            [expr {[llength $marks] ? " ([join $marks {, }])" : ""}] \
            [dict get $case limit] [dict get $case plain] [error_pct [dict get $case plain] [dict get $case simulated]]]
        if {[dict get $case kind] ne "chain"} {
            lappend stress $row
        } else {
            lappend lines $row
        }
        if {[llength [dict get $case left_out]]} continue
        set share [expr {abs([dict get $case error]) / [dict get $case limit]}]
        if {$worst eq "" || $share > [lindex $worst 0]} {
            set worst [list $share $case]
        }
        foreach stage [dict get $case carried] {
            dict set classed [list [dict get $case corner] [dict get $case chain] [dict get $stage instance]] $stage
        }
    }
    if {$worst eq ""} {
        fail paths-41 "no chain of the written library was timed"
    }
    set worst [lindex $worst 1]

    lappend lines "" "## Stages of the path nearest its limit" "" \
        "[dict get $worst chain], [dict get $worst type] path, input [dict get $worst edge], at [dict get $worst corner]\
        ([format %+.1f [dict get $worst error]]% against [format %g [dict get $worst limit]]%)." "" \
        {*}[Stage_rows $worst]

    if {[llength $stress]} {
        lappend lines "" "## Stress chains" "" \
            "stress1, stress3 and stress5 drive INVx8 inputs from weak cells, whose charge comes late.\
            stress4 leaves FAx1's CON open, and stress6 runs a switching CON into one CI at a light SN load.\
            held1 and held2 hold their side inputs at fixed levels, held2's AOI222xp33 at a state between its fastest\
            and its slowest. sum1 to sum3 time one bit of a ripple sum, FAx1 CI to SN with CON into the next CI,\
            carry4 a ripple carry of four bits ending at CON, and fan8 a BUFx4 into eight INVx8 inputs.\
            The weak chains run a weak cell into one INVx8 input whose INVx8 drives four INVx8 inputs (weak1: one,\
            weak5 and weak6: five and six, with the side inputs held), and fork is a ripple-sum bit whose CON\
            drives the CI of two FAx1, fork3 the CI of three and sum_inv8 one INVx8 input whose output is open." "" \
            {*}$header {*}$stress
    }

    if {[dict size $left]} {
        lappend lines "" "## Cells left out of the written library" "" \
            "Each cell below stands on signoff/pending at its corner, with the path through it furthest off its limit,\
            taken over the paths where it is the only left-out cell wherever there is one." "" \
            "| Corner | Cell | Chain | Path | Input edge | Error % | Limit % |" "|---|---|---|---|---|---|---|"
        foreach key [lsort [dict keys $left]] {
            set case [dict get $left $key]
            lappend lines [format "| %s | %s | %s | %s | %s | %+.1f | %g |" {*}$key [dict get $case chain] \
                [dict get $case type] [dict get $case edge] [dict get $case error] [dict get $case limit]]
        }
        foreach key [lsort [dict keys $left]] {
            set case [dict get $left $key]
            lappend lines "" "[lindex $key 1] at [lindex $key 0]: stages of [dict get $case chain],\
                [dict get $case type] path, input [dict get $case edge]." "" {*}[Stage_rows $case]
        }
    }

    if {[dict size $classed]} {
        lappend lines "" "## FAx1 stages outside SN's tables" "" \
            "SN's tables hold CON at the smaller of SN's own load and one CI input of the same cell, and OpenSTA 3.1.0\
            reads no load of another output into a delay. These stages put their paths in the class of $carried_limit_pct%." "" \
            "| Corner | Chain | Stage | CON load fF | Load in SN's tables fF |" "|---|---|---|---|---|"
        dict for {key stage} $classed {
            lassign $key corner chain instance
            lappend lines [format "| %s | %s | %s | %.3f | %.3f |" $corner $chain $instance \
                [dict get $stage load] [dict get $stage table]]
        }
    }

    if {[llength $benches]} {
        lappend lines "" "## Receiver bench" "" \
            "The driver runs at the slowest state of its edge into a real input, with the chain's end load on that cell's output,\
            and into capacitors of the input's written capacitance (charge over the whole swing) and of its capacitance range,\
            which OpenSTA 3.1.0 takes as the receiver's load." "" \
            "| Corner | Driver | Output edge | Load | fF | Delay ps | Transition ps | Delay against real % | Transition against real % |" \
            "|---|---|---|---|---|---|---|---|---|"
        foreach bench $benches {
            set real [dict create]
            foreach row [dict get $bench rows] {
                if {[dict get $row kind] eq "real"} {
                    dict set real [dict get $row edge] $row
                }
            }
            foreach row [dict get $bench rows] {
                set base [dict get $real [dict get $row edge]]
                set load [dict get {real "real input" whole "capacitance" half "range"} [dict get $row kind]]
                lappend lines [format "| %s | %s %s | %s | %s of %s | %s | %.1f | %.1f | %+.1f | %+.1f |" \
                    [dict get $bench corner] [dict get $bench driver] [dict get $bench pin] [dict get $row out_edge] \
                    $load [dict get $bench receiver] \
                    [expr {[dict get $row kind] eq "real" ? "-" : [format %.4g [dict get $row load]]}] \
                    [dict get $row delay] [dict get $row transition] \
                    [expr {100.0 * ([dict get $row delay] / [dict get $base delay] - 1.0)}] \
                    [expr {100.0 * ([dict get $row transition] / [dict get $base transition] - 1.0)}]]
            }
        }
    }
    return [join $lines \n]\n
}

# stage table
proc applysigma::paths::Stage_rows {case} {
    variable stage_mark_pct
    set rows [list "| Stage | Cell | Arc | State | OpenSTA delay ps | ngspice delay ps | Error % | OpenSTA slew ps | ngspice transition ps |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach stage [dict get $case chosen stages] timed [dict get $case timed stages] \
            simulated [dict get $case simulated_stages] {
        lassign $simulated delay transition
        set off [expr {100.0 * ([dict get $timed delay] - $delay) / $delay}]
        lappend rows [format "| %s | %s | %s to %s %s | %s | %.1f | %.1f | %+.1f%s | %.1f | %.1f |" [dict get $stage instance] \
            [dict get $stage cell] [dict get $stage pin] [dict get $stage output] [dict get $stage out_edge] \
            [State [dict get $stage state]] [dict get $timed delay] $delay $off \
            [expr {abs($off) > $stage_mark_pct ? " (past $stage_mark_pct%)" : ""}] [dict get $timed slew] $transition]
    }
    return $rows
}

proc applysigma::paths::State {state} {
    if {![dict size $state]} {
        return "-"
    }
    join [lmap {pin value} $state {string cat $pin=$value}] " "
}
