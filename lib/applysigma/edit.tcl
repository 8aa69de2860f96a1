namespace eval applysigma::edit {
    namespace export join_cells left_out subset merge scale split read_library write_library \
        check_library templates check_cell

    # a decimal as liberty::decimal takes it.  An exponent of at most two
    # digits keeps it finite without reading its value, so a longer one is
    # left to the exact check.
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]{1,2})?}
    variable row_pattern

    # split-cell file limit, bytes
    variable file_limit 50000
}

# reading and writing

proc applysigma::edit::read_library {path} {
    set tree [liberty::parse_file $path]
    check_library $tree $path
    return $tree
}

# check of a parsed file
proc applysigma::edit::check_library {tree path {text ""}} {
    set locate [list $path $path $text]
    set library [Library $tree $locate]
    Cells $tree $locate
    Verify $tree [templates $library] "the library" $locate 1
}

# checked before writing
proc applysigma::edit::write_library {tree path} {
    set locate [list "cannot write $path" "" ""]
    set library [Library $tree $locate]
    Cells $tree $locate
    Verify $tree [templates $library] "the library" $locate 0
    liberty::write_file $tree $path
}

proc applysigma::edit::check_cell {cell templates source} {
    Verify [list $cell] $templates "the library" [list $source "" ""] 0
}

# templates as {NAME {VARIABLES {AXIS INDEX ...}} ...}
proc applysigma::edit::templates {tree} {
    if {[lindex $tree 0] eq "group"} {
        set library $tree
    } else {
        set library [liberty::library $tree]
    }
    set result {}
    foreach node [lindex $library 3] {
        if {[lindex $node 0] ne "group" || ![string match *_template [lindex $node 1]]} continue
        set variables 0
        set indices {}
        foreach child [lindex $node 3] {
            set kind [lindex $child 0]
            if {$kind eq "simple" && [regexp {^variable_([1-9][0-9]*)$} [lindex $child 1] -> axis]} {
                set variables [expr {max($variables, $axis)}]
            } elseif {$kind eq "complex" && [regexp {^index_([1-9][0-9]*)$} [lindex $child 1] -> axis]} {
                dict set indices $axis [join [lindex $child 2] ,]
            }
        }
        dict set result [liberty::unquote [lindex $node 2 0]] [list $variables $indices]
    }
    return $result
}

# the one library group
proc applysigma::edit::Library {tree locate} {
    set position -1
    set found [lmap node $tree {
        incr position
        if {![IsLibrary $node]} continue
        set position
    }]
    if {[llength $found] == 1} {
        return [lindex $tree [lindex $found 0]]
    }
    if {[llength $found] > 1} {
        liberty::library $tree [Where {*}$locate [Ordinal $tree [lindex $found 1]]]
    }
    liberty::library $tree [lindex $locate 0]
}

# a cell twice in the library makes ABC abort
proc applysigma::edit::Cells {tree locate} {
    set top -1
    foreach library $tree {
        incr top
        if {![IsLibrary $library]} continue
        set seen {}
        set position -1
        foreach node [lindex $library 3] {
            incr position
            if {![IsCell $node]} continue
            set name [CellName $node]
            if {[dict exists $seen $name]} {
                fail edit-35 "[Where {*}$locate [Ordinal $tree [list $top $position]]]: cell ($name)\
                    is in the library twice"
            }
            dict set seen $name {}
        }
    }
}

# tables

# Quick clears nearly every valid library, and Exact walks what it leaves
# and fails at the first fault.  Parsed rows hold no line break.
proc applysigma::edit::Verify {nodes templates owner locate parsed} {
    if {![Quick $nodes $templates $parsed]} {
        set ordinal -1
        set shapes {}
        Exact $nodes {} $templates $owner $locate ordinal
    }
}

# A regexp a row costs about as much as the parse, so rows of one length
# are joined and matched by one regexp.
proc applysigma::edit::Quick {nodes templates parsed} {
    set shapes {}
    if {![Collect $nodes]} {
        return 0
    }
    foreach length [array names rowsets] {
        set rows [concat {*}$rowsets($length)]
        if {$length > 256 || (!$parsed && [lsearch -glob $rows "*\n*"] >= 0)} {
            return 0
        }
        if {![regexp [RowPattern $length] [join $rows \n]]} {
            return 0
        }
    }
    return 1
}

# rows by length
proc applysigma::edit::Collect {nodes} {
    upvar 1 shapes shapes rowsets rowsets templates templates
    foreach child $nodes {
        if {[lindex $child 0] ne "group"} continue
        set inner [lindex $child 3]
        set at [lsearch -exact -index 1 $inner values]
        if {$at < 0} {
            if {![Collect $inner]} {
                return 0
            }
            continue
        }
        set values [lindex $inner $at]
        set key [list [lindex $child 2 0] [lindex $values 0] [lreplace $inner $at $at]]
        if {![dict exists $shapes $key]} {
            dict set shapes $key [QuickShape {*}$key $templates]
        }
        lassign [dict get $shapes $key] count length
        set rows [lindex $values 2]
        if {[llength $rows] != $count} {
            return 0
        }
        lappend rowsets($length) $rows
    }
    return 1
}

# shape of one table kind
proc applysigma::edit::QuickShape {template kind others templates} {
    set own {}
    foreach kid $others {
        if {[lindex $kid 0] eq "complex" && [regexp {^index_[1-9][0-9]*$} [lindex $kid 1]]} {
            dict set own [lindex $kid 1] [join [lindex $kid 2] ,]
        }
    }
    set shape [Shape [liberty::unquote $template] $own $templates ""]
    if {$kind ne "complex" || [lindex $shape 0] ne "ok"} {
        return {-1 0}
    }
    lrange $shape 1 2
}

# LENGTH decimals a line
proc applysigma::edit::RowPattern {length} {
    variable number
    variable row_pattern
    if {![info exists row_pattern($length)]} {
        set item "\[ \t\r\]*$number\[ \t\r\]*"
        set row $item
        if {$length > 1} {
            append row "(?:,$item){[expr {$length - 1}]}"
        }
        set row_pattern($length) "^$row\(?:\n$row)*\$"
    }
    return $row_pattern($length)
}

# {ok ROWS LENGTH}, or the fault as {ID MESSAGE} or {numbers TEXT LABEL}.
# An index that the table lacks is the template's.  N indices give the
# product of the first N-1 lengths as rows, each as long as the last.
proc applysigma::edit::Shape {template own templates owner} {
    if {$template eq "scalar"} {
        set variables 0
        set given {}
    } elseif {$template eq ""} {
        return [list edit-37 "names no template"]
    } elseif {[dict exists $templates $template]} {
        lassign [dict get $templates $template] variables given
    } else {
        return [list edit-6 "uses template $template, which $owner does not define"]
    }

    set axes $variables
    foreach axis [concat [dict keys $given] [lmap name [dict keys $own] {string range $name 6 end}]] {
        set axes [expr {max($axes, $axis)}]
    }
    set sizes {}
    for {set axis 1} {$axis <= $axes} {incr axis} {
        if {[dict exists $own index_$axis]} {
            set text [dict get $own index_$axis]
            set label index_$axis
        } elseif {[dict exists $given $axis]} {
            set text [dict get $given $axis]
            set label "index_$axis of template $template"
        } else {
            return [list edit-34 "has no index_$axis, and template $template gives none"]
        }
        if {[catch {liberty::numbers $text} numbers]} {
            return [list numbers $text $label]
        }
        foreach before [lrange $numbers 0 end-1] after [lrange $numbers 1 end] {
            if {$after <= $before} {
                return [list edit-33 "has $label \"$text\", which is not strictly increasing"]
            }
        }
        lappend sizes [llength $numbers]
    }

    set rows 1
    foreach size [lrange $sizes 0 end-1] {
        set rows [expr {$rows * $size}]
    }
    return [list ok $rows [expr {[llength $sizes] ? [lindex $sizes end] : 1}]]
}

# first fault
proc applysigma::edit::Exact {nodes ancestors templates owner locate ordinalVar} {
    upvar 1 $ordinalVar ordinal shapes shapes
    foreach node $nodes {
        if {[lindex $node 0] ne "group"} continue
        incr ordinal
        set inner [lindex $node 3]
        set values [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $inner complex] values]
        if {$values eq ""} {
            Exact $inner [list {*}$ancestors $node] $templates $owner $locate ordinal
            continue
        }
        CheckTable $node $values $ancestors $templates $owner [list {*}$locate $ordinal]
        incr ordinal [liberty::count_groups $inner]
    }
}

# faults of one table
proc applysigma::edit::CheckTable {node values ancestors templates owner place} {
    upvar 1 shapes shapes
    set own {}
    foreach kid [lindex $node 3] {
        if {[lindex $kid 0] eq "complex" && [regexp {^index_[1-9][0-9]*$} [lindex $kid 1]]} {
            dict set own [lindex $kid 1] [join [lindex $kid 2] ,]
        }
    }
    set template [liberty::unquote [lindex $node 2 0]]
    if {![dict exists $shapes $template $own]} {
        dict set shapes $template $own [Shape $template $own $templates $owner]
    }
    set shape [dict get $shapes $template $own]
    switch -exact -- [lindex $shape 0] {
        ok {
            lassign $shape - count length
        }
        numbers {
            liberty::numbers [lindex $shape 1] \
                "[Where {*}$place]: [Table $node $ancestors], [lindex $shape 2]"
        }
        default {
            fail [lindex $shape 0] "[Where {*}$place]: [Table $node $ancestors] [lindex $shape 1]"
        }
    }

    set rows [lindex $values 2]
    if {[llength $rows] != $count} {
        set found [expr {[llength $rows] == 1 ? "1 row" : "[llength $rows] rows"}]
        fail edit-31 "[Where {*}$place]: [Table $node $ancestors] has $found of values, not $count"
    }
    if {$length <= 256 && [lsearch -glob $rows "*\n*"] < 0
            && [regexp [RowPattern $length] [join $rows \n]]} {
        return
    }
    set position 0
    foreach row $rows {
        incr position
        if {[catch {liberty::numbers $row} numbers]} {
            liberty::numbers $row "[Where {*}$place]: [Table $node $ancestors], values row $position"
        }
        if {[llength $numbers] != $length} {
            set found [expr {[llength $numbers] == 1 ? "1 value" : "[llength $numbers] values"}]
            fail edit-32 "[Where {*}$place]: [Table $node $ancestors] has $found in row $position,\
                not $length"
        }
    }
}

# table place
proc applysigma::edit::Table {node ancestors} {
    if {[llength $ancestors] > 1 && [IsLibrary [lindex $ancestors 0]]} {
        set ancestors [lrange $ancestors 1 end]
    }
    set table [lindex $node 1]
    if {[llength $ancestors]} {
        append table " of " [join [lmap ancestor $ancestors {Label $ancestor}]]
    }
    return $table
}

# source and line
proc applysigma::edit::Where {source path text ordinal} {
    if {$path eq ""} {
        return $source
    }
    if {$text eq ""} {
        set text [liberty::read_file $path]
    }
    return "$source:[liberty::group_line $text $ordinal]"
}

# group ordinal in header order
proc applysigma::edit::Ordinal {nodes path} {
    set position [lindex $path 0]
    set ordinal 0
    foreach node [lrange $nodes 0 $position-1] {
        if {[lindex $node 0] eq "group"} {
            incr ordinal [expr {1 + [liberty::count_groups [lindex $node 3]]}]
        }
    }
    if {[llength $path] > 1} {
        incr ordinal [expr {1 + [Ordinal [lindex $nodes $position 3] [lrange $path 1 end]]}]
    }
    return $ordinal
}

# join of a corner

# cells a pending list leaves out at a corner
proc applysigma::edit::left_out {pending corner} {
    set cells {}
    set number 0
    foreach line [::split [read_text $pending] \n] {
        incr number
        set row [string trim $line]
        if {$row eq "" || [string index $row 0] eq "#"} continue
        set key [lindex [regexp -inline {^\S+} $row] 0]
        if {![string match *:liberty:*/present $key]} continue
        if {![regexp {^[^:/\s]+:liberty:([^:/\s]+)/([^:/\s]+)/present\s+\S} $row -> cell at]} {
            fail edit-46 "$pending:$number: '$row' is not KEY:liberty:CELL/CORNER/present and its reason"
        }
        if {$at eq $corner} {
            lappend cells $cell
        }
    }
    return [lsort -unique $cells]
}

proc applysigma::edit::join_cells {dir out {leave {}}} {
    set header [file join $dir header.lib]
    set top [read_library $header]
    set library [liberty::library $top]
    set children [liberty::children $library]

    # without time_unit OpenSTA takes the default 1ns for the ps values
    if {[liberty::attr_or $library time_unit ""] eq ""} {
        fail edit-2 "$header has no time_unit"
    }

    # cell files and their parts
    set files {}
    foreach path [lsort [glob -nocomplain -directory $dir *.lib *.lib.gz]] {
        if {$path eq $header} continue
        set tail [file tail $path]
        set name [string range $tail 0 end-[expr {[string match *.gz $tail] ? 7 : 4}]]
        if {[dict exists $files $name]} {
            fail edit-38 "$dir holds cell $name twice, as [file tail [dict get $files $name]] and $tail"
        }
        dict set files $name $path
    }
    set parts [dict create]
    dict for {name path} $files {
        set cell [lindex [::split $name .] 0]
        if {$cell ne $name && [dict exists $files $cell]} {
            dict lappend parts $cell $path
            dict unset files $name
        }
    }
    foreach cell $leave {
        if {![dict exists $files $cell]} {
            fail edit-47 "$cell is to be left out, but $dir holds no file of it"
        }
        dict unset files $cell
        dict unset parts $cell
    }
    if {![dict size $files]} {
        fail edit-3 "no cell file next to $header"
    }

    # header cells with files
    foreach node $children {
        if {[IsCell $node] && [dict exists $files [CellName $node]]} {
            fail edit-39 "$header holds cell ([CellName $node]), which\
                [dict get $files [CellName $node]] holds as well"
        }
    }

    set templates [templates $library]
    foreach name [lsort [dict keys $files]] {
        set paths [expr {[dict exists $parts $name] ? [dict get $parts $name] : {}}]
        lappend children [cell_of [dict get $files $name] $name $header $templates $paths]
    }
    liberty::write_file [WithLibrary $top [liberty::with_children $library $children]] $out
    return $out
}

# cell group with its parts
proc applysigma::edit::cell_of {path name header templates {parts {}}} {
    variable file_limit
    set cell [Cell $path $name [expr {[llength $parts] ? $file_limit : 0}]]
    Verify [list $cell] $templates $header [list $path $path ""] 1
    foreach part [lsort $parts] {
        set partCell [Cell $part $name $file_limit]

        # tables of each file alone
        Verify [list $partCell] $templates $header [list $part $part ""] 1
        set children [liberty::children $cell]
        foreach pin [liberty::children $partCell] {
            if {[liberty::kind $pin] eq "comment"} continue
            if {[liberty::kind $pin] ne "group" || [liberty::type $pin] ne "pin"} {
                fail edit-41 "$part holds a [liberty::kind $pin] [liberty::type $pin] in cell ($name);\
                    a part holds only pin groups"
            }
            set pinName [liberty::unquote [lindex [liberty::args $pin] 0]]
            foreach node [liberty::children $pin] {
                if {[liberty::kind $node] eq "comment"} continue
                if {[liberty::kind $node] ne "group" || [liberty::type $node] ne "timing"} {
                    fail edit-44 "$part holds a [liberty::kind $node] [liberty::type $node] in pin ($pinName);\
                        the pin of a part holds only timing groups"
                }
                PartName $part $name $pinName $node
            }
            set at [lsearch -exact [lmap child $children {
                expr {[liberty::kind $child] eq "group" && [liberty::type $child] eq "pin"
                    ? [liberty::unquote [lindex [liberty::args $child] 0]] : ""}
            }] $pinName]
            if {$at < 0} {
                fail edit-42 "$part holds pin ($pinName), which [file tail $path] does not have"
            }
            set target [lindex $children $at]
            lset children $at [liberty::with_children $target \
                [concat [liberty::children $target] [liberty::children $pin]]]
        }
        set cell [liberty::with_children $cell $children]
    }
    return $cell
}

# part name against its groups
proc applysigma::edit::PartName {part name pin timing} {
    set tail [file tail $part]
    regsub {\.lib(\.gz)?$} [string range $tail [string length $name.] end] {} rest
    lassign [::split $rest .] related output sense
    set found [list [liberty::unquote [liberty::attr_or $timing related_pin ""]] $pin \
        [lindex [::split [liberty::attr_or $timing timing_sense ""] _] 0]]
    foreach want [list $related $output $sense] have $found what {related_pin pin timing_sense} {
        if {$want ne "" && $want ne $have} {
            fail edit-45 "$part holds a timing group of $what $have in pin ($pin); its name says $want"
        }
    }
}

# one cell group of a file
proc applysigma::edit::Cell {path name limit} {
    set text [liberty::read_file $path]
    if {$limit && [string length $text] >= $limit} {
        fail edit-43 "$path is [string length $text] bytes, the limit for a cell in several files is $limit"
    }
    set cells {}
    foreach node [liberty::parse_text $text $path] {
        if {[liberty::kind $node] eq "comment"} continue
        if {[liberty::kind $node] ne "group" || [liberty::type $node] ne "cell"} {
            fail edit-1 "$path holds a [liberty::kind $node] [liberty::type $node], not only cell groups"
        }
        lappend cells $node
    }
    if {![llength $cells]} {
        fail edit-4 "$path holds no cell; it must hold cell ($name)"
    }
    set found [lmap cell $cells {liberty::unquote [lindex [liberty::args $cell] 0]}]
    if {$found ne [list $name]} {
        fail edit-5 "$path holds cell ([join $found {), cell (}]); it must hold cell ($name) only"
    }
    return [lindex $cells 0]
}

# timing and internal_power groups have no name, so they are told apart
# by related_pin, or by when where an internal_power group has no pin
proc applysigma::edit::Label {node} {
    set arguments [join [liberty::args $node] {, }]
    set pin [liberty::unquote [liberty::attr_or $node related_pin ?]]
    set when [liberty::attr_or $node when ""]
    if {[liberty::type $node] eq "timing" || ([liberty::type $node] eq "internal_power" && $pin ne "?")} {
        set arguments "related_pin $pin"
    } elseif {[liberty::type $node] eq "internal_power" && $when ne ""} {
        set arguments "when \"$when\""
    }
    return "[liberty::type $node] ($arguments)"
}

# node tests

proc applysigma::edit::IsLibrary {node} {
    expr {[lindex $node 0] eq "group" && [lindex $node 1] eq "library"}
}

proc applysigma::edit::IsCell {node} {
    expr {[lindex $node 0] eq "group" && [lindex $node 1] eq "cell"}
}

proc applysigma::edit::CellName {node} {
    liberty::unquote [lindex $node 2 0]
}

proc applysigma::edit::WithLibrary {tree library} {
    lmap node $tree {
        if {[IsLibrary $node]} {
            set library
        } else {
            set node
        }
    }
}

# subset

proc applysigma::edit::subset {tree cells} {
    set library [liberty::library $tree]
    set kept {}
    set found {}
    set seen {}
    foreach node [liberty::children $library] {
        if {![IsCell $node]} {
            lappend kept $node
            continue
        }
        if {[dict exists $seen [CellName $node]]} {
            fail edit-36 "subset: cell [CellName $node] is in library\
                [join [liberty::args $library] {, }] twice"
        }
        dict set seen [CellName $node] {}
        if {[CellName $node] in $cells} {
            lappend kept $node
            lappend found [CellName $node]
        }
    }

    set missing [lmap cell $cells {
        if {$cell in $found} continue
        set cell
    }]
    if {[llength $missing]} {
        fail edit-7 "subset: no cell [join [lsort -unique $missing] {, }] in library\
            [join [liberty::args $library] {, }]"
    }
    WithLibrary $tree [liberty::with_children $library $kept]
}

# merge

proc applysigma::edit::merge {sources args} {
    if {![llength $sources]} {
        fail edit-8 "merge: no library given"
    }
    lassign [MergeOptions $args] name settings
    set named [NamedFields $settings $name]
    lassign [Parts $sources] paths tops headers cells names
    SameFields $named $paths $headers
    set children [HeaderNodes $paths $headers $settings $named]
    set library [liberty::group library [LibraryName $name $paths $names] [concat $children $cells]]
    OuterComments $tops $library
}

# options
proc applysigma::edit::MergeOptions {arguments} {
    set options {-name "" -set {}}
    foreach {option value} $arguments {
        if {$option ni {-name -set} || [llength $arguments] % 2} {
            fail edit-9 "merge: options '$arguments' are not -name NAME and -set {FIELD VALUE ...}"
        }
        dict set options $option $value
    }
    dict values $options
}

# named fields
proc applysigma::edit::NamedFields {settings name} {
    set named [lsearch -all -inline -not -glob $::applysigma::kit::header_fields *_template]
    CheckSettings $settings $named
    if {[regexp {["\n]} $name]} {
        fail edit-10 "merge: -name '$name' holds a quote or a line break"
    }
    return $named
}

# files and their parts
proc applysigma::edit::Parts {sources} {
    set paths {}
    set tops {}
    set headers {}
    set cells {}
    set names {}
    set owners {}
    foreach source $sources {
        lassign $source path tree
        set library [liberty::library $tree]
        lappend paths $path
        lappend tops $tree
        lappend names [liberty::args $library]
        set header {}
        foreach node [liberty::children $library] {
            if {![IsCell $node]} {
                lappend header $node
                continue
            }
            set cell [CellName $node]
            if {[dict exists $owners $cell]} {
                fail edit-11 "merge: cell $cell is in [dict get $owners $cell] and in $path"
            }
            dict set owners $cell $path
            lappend cells $node
        }
        lappend headers $header
    }
    list $paths $tops $headers $cells $names
}

proc applysigma::edit::SameFields {named paths headers} {
    foreach field $named {
        set first [lsearch -all -inline -exact -index 1 [lindex $headers 0] $field]
        foreach path [lrange $paths 1 end] header [lrange $headers 1 end] {
            set nodes [lsearch -all -inline -exact -index 1 $header $field]
            if {$nodes ne $first} {
                fail edit-12 "merge: $field differs between [lindex $paths 0]\
                    ([Show $first]) and $path ([Show $nodes])"
            }
        }
    }
}

# header nodes and their files
proc applysigma::edit::HeaderNodes {paths headers settings named} {
    set repeated [Repeated $headers]
    set holders {}
    foreach path $paths header $headers {
        set seen {}
        foreach node $header {
            set key [Key $node $repeated]
            if {[lindex $key 0] ne "comment"} {
                dict incr seen $key
                lappend key [dict get $seen $key]
            }
            dict lappend holders $key $path $node
        }
    }

    set children {}
    dict for {key held} $holders {
        lassign $held path node
        set kind [lindex $key 0]
        set field [lindex $key 1]
        if {$kind eq "comment"} {
            lappend children $node
            continue
        }

        # a set value stays quoted where the field was, and is quoted where
        # it is more than one bare word
        if {$kind eq "simple" && [dict exists $settings $field]} {
            set setting [liberty::simple $field [dict get $settings $field]]
            if {[lindex $node 3]} {
                lset setting 3 1
            }
            lappend children $setting
            dict unset settings $field
            continue
        }
        if {$kind eq "group" && [string match *_template $field]} {
            foreach {other copy} $held {
                if {$copy ne $node} {
                    fail edit-13 "merge: [Describe $node] differs between $path and $other"
                }
            }
            lappend children $node
            continue
        }
        if {$field ni $named} {
            set holding [dict keys $held]
            foreach other $paths {
                if {$other ni $holding} {
                    fail edit-14 "merge: [Describe $node] is in $path but not in $other[Hint $kind]"
                }
            }
            foreach {other copy} $held {
                if {$copy ne $node} {
                    fail edit-15 "merge: [Describe $node] differs between $path ([Show [list $node]])\
                        and $other ([Show [list $copy]])[Hint $kind]"
                }
            }
        }
        lappend children $node
    }
    dict for {field value} $settings {
        lappend children [liberty::simple $field $value]
    }
    return $children
}

# library name
proc applysigma::edit::LibraryName {name paths names} {
    if {$name ne ""} {
        return [list [expr {[lindex [liberty::simple name $name] 3] ? "\"$name\"" : $name}]]
    }
    set arguments [lindex $names 0]
    foreach path [lrange $paths 1 end] other [lrange $names 1 end] {
        if {$other ne $arguments} {
            fail edit-16 "merge: the library is named [join $arguments {, }] in [lindex $paths 0]\
                and [join $other {, }] in $path; give the name with -name"
        }
    }
    return $arguments
}

# comments outside the library
proc applysigma::edit::OuterComments {tops library} {
    set before {}
    set after {}
    foreach tree $tops {
        set side before
        foreach node $tree {
            if {[IsLibrary $node]} {
                set side after
            } elseif {$node ni $before && $node ni $after} {
                lappend $side $node
            }
        }
    }
    list {*}$before $library {*}$after
}

proc applysigma::edit::CheckSettings {settings named} {
    if {[catch {llength $settings} count] || $count % 2} {
        fail edit-17 "merge: -set '$settings' is not a list of field and value pairs"
    }
    foreach {field value} $settings {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $field]} {
            fail edit-18 "merge: -set field '$field' is not an attribute name"
        }
        if {[regexp {["\n]} $value]} {
            fail edit-30 "merge: -set value '$value' of $field holds a quote or a line break"
        }
        if {$field in $named || $field eq "library"} {
            fail edit-19 "merge: $field cannot be set, because the cells' values depend on it;\
                the files must agree on it"
        }
    }
}

# complex attributes given more than once in a file, such as voltage_map,
# are told apart by their first value
proc applysigma::edit::Repeated {headers} {
    set repeated {}
    foreach header $headers {
        set count {}
        foreach node $header {
            if {[lindex $node 0] eq "complex"} {
                dict incr count [lindex $node 1]
            }
        }
        dict for {name number} $count {
            if {$number > 1} {
                lappend repeated $name
            }
        }
    }
    return $repeated
}

proc applysigma::edit::Key {node repeated} {
    switch -exact -- [lindex $node 0] {
        simple {return [list simple [lindex $node 1]]}
        complex {
            if {[lindex $node 1] in $repeated} {
                return [list complex [lindex $node 1] [lindex $node 2 0]]
            }
            return [list complex [lindex $node 1]]
        }
        group {return [list group [lindex $node 1] [lindex $node 2]]}
        define {return [list define [lindex $node 1]]}
        comment {return $node}
    }
    liberty::kind $node
}

proc applysigma::edit::Describe {node} {
    switch -exact -- [lindex $node 0] {
        group {return "[lindex $node 1] ([join [lindex $node 2] {, }])"}
        define {return "define ([join [lindex $node 1] {, }])"}
        complex {
            if {[llength [lindex $node 2]] > 1} {
                return "[lindex $node 1] ([lindex $node 2 0], ...)"
            }
        }
    }
    return [lindex $node 1]
}

proc applysigma::edit::Show {nodes} {
    if {![llength $nodes]} {
        return "none"
    }
    if {[llength $nodes] == 1} {
        lassign [lindex $nodes 0] kind - values
        switch -exact -- $kind {
            simple {return $values}
            complex {return [join $values {, }]}
        }
    }
    return "[llength $nodes] [lindex $nodes 0 0] nodes"
}

proc applysigma::edit::Hint {kind} {
    if {$kind eq "simple"} {
        return "; give its value with -set"
    }
    return ""
}

# scale

proc applysigma::edit::scale {tree factor tables} {
    if {![liberty::decimal $factor]} {
        fail edit-20 "scale: factor '$factor' is not a decimal number"
    }
    if {!([scan $factor %g] > 0)} {
        fail edit-40 "scale: factor '$factor' is not positive"
    }
    if {![llength $tables]} {
        fail edit-21 "scale: no table type given"
    }
    set found {}
    set tree [lmap node $tree {Scale $node [scan $factor %g] $tables found}]
    foreach type $tables {
        if {![dict exists $found $type]} {
            fail edit-22 "scale: no $type table in the library"
        }
    }
    return $tree
}

proc applysigma::edit::Scale {node factor tables foundVar} {
    upvar 1 $foundVar found
    if {[lindex $node 0] ne "group"} {
        return $node
    }
    if {[lindex $node 1] ni $tables} {
        lset node 3 [lmap child [lindex $node 3] {Scale $child $factor $tables found}]
        return $node
    }

    dict set found [lindex $node 1] {}
    set position -1
    set child {}
    foreach child [lindex $node 3] {
        incr position
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq "values"} break
    }
    if {[lindex $child 0] ne "complex" || [lindex $child 1] ne "values"} {
        fail edit-23 "scale: [Describe $node] has no values"
    }
    lassign $child - - rows quoted

    # Products go out in the shortest form that reads back as the same
    # double, not %.6g, so that 2 x 64.2117 stays exact (128.4234).  A
    # product past the double range is Inf, and one below it is 0 from a
    # value that was not.
    set rows [lmap row $rows {
        set numbers [liberty::numbers $row]
        set items [lmap item [::split $row ,] {string trim $item " \t\r\n\\"}]
        join [lmap number $numbers item $items {
            set product [expr {$number * $factor}]
            if {[string match -nocase *inf* $product] || ($product == 0 && $number != 0)} {
                fail edit-24 "scale: $number times $factor in [Describe $node] is out of range"
            }
            if {$product == $number} {set item} else {set product}
        }] ", "
    }]
    lset node 3 $position [liberty::complex values $rows $quoted]
    return $node
}

# split

proc applysigma::edit::split {tree dir} {
    set library [liberty::library $tree]
    set header {}
    set cells {}
    foreach node [liberty::children $library] {
        if {[IsCell $node]} {
            lappend cells $node
        } else {
            lappend header $node
        }
    }

    # checks before the first write
    if {[file exists $dir] && ![file isdirectory $dir]} {
        fail edit-25 "split: $dir is not a folder"
    }
    set present [glob -nocomplain -directory $dir *.lib]
    if {[llength $present]} {
        fail edit-26 "split: $dir already holds [llength $present] .lib files, such as\
            [file tail [lindex $present 0]]"
    }
    set names {}
    foreach cell $cells {
        set name [CellName $cell]

        # Tcl 8.6 takes a path that starts with ~ as a home folder
        if {$name eq "" || [string first / $name] >= 0 || [string index $name 0] eq "~"} {
            fail edit-27 "split: cell name '$name' cannot be a file name"
        }
        if {$name eq "header"} {
            fail edit-28 "split: a cell named header would take the place of header.lib"
        }
        if {$name in $names} {
            fail edit-29 "split: cell $name is in the library twice"
        }
        lappend names $name
    }
    set top [WithLibrary $tree [liberty::with_children $library $header]]
    set templates [templates $library]
    Verify $top $templates "the library" [list "split: cannot write [file join $dir header.lib]" "" ""] 0
    foreach cell $cells name $names {
        check_cell $cell $templates "split: cannot write [file join $dir $name.lib]"
    }

    set written [list [liberty::write_file $top [file join $dir header.lib]]]
    foreach cell $cells name $names {
        lappend written [liberty::write_file [list $cell] [file join $dir $name.lib]]
    }
    return $written
}
