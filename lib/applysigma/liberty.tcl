namespace eval applysigma::liberty {
    namespace export parse_text parse_file write write_file \
        kind type args children with_children group simple complex unquote \
        groups find attr attr_or complex_values set_attr library \
        numbers table table_group

    # blanks around tokens, with the backslash of a line continuation
    variable blank " \t\r\n\\"

    # every regexp match costs a few microseconds in Tcl, and the 22 MB AO
    # library holds some 260000 statements but well over a million small
    # tokens.  So a well formed statement is matched as one token (a simple
    # attribute, a complex attribute, or a group header with its open brace),
    # and anything else falls back to small tokens that the parser reports as
    # errors.  Text inside parentheses is matched loosely, because a smaller
    # pattern runs faster, and Items checks it instead.
    variable grammar {
        TOKEN       {COMMENT|STATEMENT|\}|WORD|STRING|CONTINUATION|/\*|"|\S}
        STATEMENT   {WORD(?:SP:SP(?:ITEM)SP(?:;|\n)|SP\(INNER\)(?:SP(?:;|\n)|WS\{))}
        INNER       {(?:[^"()]|STRING)*}
        ITEM        {STRING|VALUE}
        PART        {COMMENT|STRING|VALUE|CONTINUATION|/\*|\n|\S}
        VALUE       {[CHARS-][CHARS/:-]*}
        WORD        {[CHARS-][CHARS/-]*}
        STRING      {"(?:[^"\\\n]|\\\r\n|\\.)*"}
        COMMENT     {/\*(?:[^*]|\*+[^*/])*\*+/}
        WS          {(?:\s|CONTINUATION)*}
        SP          {(?:[ \t\r]|CONTINUATION)*}
        CONTINUATION {\\[ \t\r]*\n}
        CHARS       {][A-Za-z0-9._+!*'$&|@%^~<>=?}
    }
}

proc applysigma::liberty::Rule {name} {
    variable grammar
    set text [dict get $grammar $name]
    while {[regexp {[A-Z]{2,}} $text]} {
        set text [string map $grammar $text]
    }
    return $text
}

namespace eval applysigma::liberty {
    variable pattern [Rule TOKEN]
    variable part_pattern [Rule PART]
    variable plain_value ^(?:[Rule VALUE])\$
    variable plain_list "^(?:[Rule VALUE])(?:\\s*,\\s*(?:[Rule VALUE]))*\$"
}

proc applysigma::liberty::Fail {usage message} {
    return -code error -level 2 -errorcode {APPLYSIGMA LIBERTY} \
        "applysigma::liberty::$usage: $message"
}

# parsing

# the token loop tests with if and not switch.  A switch with backslashed
# patterns is not compiled inline, and in a proc loaded by source its bodies
# were then compiled again for every token, which doubled the parse time.
proc applysigma::liberty::parse_text {text {file <text>}} {
    variable pattern
    variable blank

    set tokens [regexp -all -inline -- $pattern $text]
    set depth 0
    set kids(0) {}
    set index -1
    try {
        foreach token $tokens {
            incr index
            set last [string index $token end]
            if {$last eq ";" || $last eq "\n"} {
                if {[string index $token 0] eq "\\"} {
                    continue
                }
                if {$token eq ";"} {
                    SyntaxError $text $file $index "unexpected ';'"
                }
                lappend kids($depth) [Statement $token]
            } elseif {$last eq "\{"} {
                if {$token eq "\{"} {
                    SyntaxError $text $file $index "'\{' without a group header"
                }
                set open [string first ( $token]
                set type [string trimright [string range $token 0 $open-1] $blank]
                set inner [string range $token $open+1 [string last ) $token]-1]
                incr depth
                set kids($depth) {}
                set head($depth) [list $type [Arguments $inner] $index]
            } elseif {$last eq "\}"} {
                if {$depth == 0} {
                    SyntaxError $text $file $index "unbalanced '\}'"
                }
                lassign $head($depth) type arguments
                set node [list group $type $arguments $kids($depth)]
                unset kids($depth)
                incr depth -1
                lappend kids($depth) $node
            } elseif {$last eq "/" && $token ne "/"} {
                lappend kids($depth) [list comment $token]
            } else {
                SyntaxError $text $file $index
            }
        }
    } trap {APPLYSIGMA LIBERTY LIST} {message options} {
        set offset [expr {[string first ( $token] + 1
            + [lindex [dict get $options -errorcode] end]}]
        SyntaxError $text $file $index $message $offset
    }

    if {$depth > 0} {
        lassign $head($depth) type arguments index
        SyntaxError $text $file $index \
            "unbalanced '\{': group $type ([join $arguments {, }]) is not closed"
    }
    return $kids(0)
}

proc applysigma::liberty::Statement {token} {
    variable blank

    set open [string first ( $token]
    if {$open < 0 || [string last : $token $open] >= 0} {
        set colon [string first : $token]
        set name [string trimright [string range $token 0 $colon-1] $blank]
        set value [string trim [string range $token $colon+1 end] "$blank;"]
        if {[string index $value 0] eq "\""} {
            return [list simple $name [string range $value 1 end-1] 1]
        }
        return [list simple $name $value 0]
    }

    set name [string trimright [string range $token 0 $open-1] $blank]
    set inner [string range $token $open+1 [string last ) $token]-1]
    if {$name eq "define"} {
        set arguments [Arguments $inner]
        if {[llength $arguments] != 3} {
            return -code error -errorcode {APPLYSIGMA LIBERTY LIST 0} \
                "define takes three arguments, not [llength $arguments]"
        }
        return [list define $arguments]
    }
    return [list complex $name {*}[Items $inner]]
}

# group and define arguments keep their quotes
proc applysigma::liberty::Arguments {inner} {
    variable plain_value

    set trimmed [string trim $inner " \t\r\n"]
    if {$trimmed eq ""} {
        return {}
    }
    if {[regexp -- $plain_value $trimmed]} {
        return [list $trimmed]
    }
    lassign [Items $inner] values quoted
    return [lmap value $values flag $quoted {
        if {$flag} {string cat \" $value \"} else {set value}
    }]
}

# split a value list into texts and quote flags
proc applysigma::liberty::Items {inner} {
    variable plain_list

    set trimmed [string trim $inner " \t\r\n"]
    if {$trimmed eq ""} {
        return {{} {}}
    }

    # one quoted value
    set last [expr {[string length $trimmed] - 1}]
    if {[string index $trimmed 0] eq "\"" && [string first \" $trimmed 1] == $last} {
        return [list [list [string range $trimmed 1 end-1]] 1]
    }

    # unquoted values
    set quote [string first \" $inner]
    if {$quote < 0} {
        if {[regexp -- $plain_list $trimmed]} {
            set values [lmap value [split $trimmed ,] {string trim $value}]
            return [list $values [lrepeat [llength $values] 0]]
        }
        return [Parts $inner]
    }

    # quoted rows, as in every table
    if {[string first \\\" $inner $quote] < 0} {
        set parts [split $inner \"]
        set rest [lindex $parts 0]
        set values [lmap {value outside} [lrange $parts 1 end] {
            append rest $outside
            set value
        }]
        set rest [string map {" " "" \t "" \r "" \n "" "\\\n" "" "\\\r\n" ""} $rest]
        if {$rest eq [string repeat , [expr {[llength $values] - 1}]]} {
            return [list $values [lrepeat [llength $values] 1]]
        }
    }
    return [Parts $inner]
}

# comments inside a value list have no place in the tree, so they are
# dropped here and will be missing from the written file
proc applysigma::liberty::Parts {inner} {
    variable part_pattern
    variable plain_value

    set values {}
    set quoted {}
    set expect value
    foreach span [regexp -all -inline -indices -- $part_pattern $inner] {
        set part [string range $inner {*}$span]
        set first [string index $part 0]
        set problem ""
        set size [string length $part]
        if {$part eq "\n" || ($first eq "\\" && $size > 1) || ($first eq "/" && $size > 2)} {
            continue
        } elseif {$part eq ","} {
            if {$expect eq "value"} {
                set problem "unexpected ','"
            }
            set expect value
        } elseif {$first eq "\"" && $size > 1} {
            if {$expect ne "value"} {
                set problem "missing ',' before $part"
            }
            lappend values [string range $part 1 end-1]
            lappend quoted 1
            set expect comma
        } elseif {![regexp -- $plain_value $part]} {
            set problem [Problem $part]
        } elseif {$expect ne "value"} {
            set problem "missing ',' before '$part'"
        } else {
            lappend values $part
            lappend quoted 0
            set expect comma
        }
        if {$problem ne ""} {
            return -code error -errorcode [list APPLYSIGMA LIBERTY LIST \
                [lindex $span 0]] $problem
        }
    }
    if {$expect eq "value" && [llength $values]} {
        return -code error -errorcode [list APPLYSIGMA LIBERTY LIST \
            [string length $inner]] "value list ends with ','"
    }
    return [list $values $quoted]
}

# errors

proc applysigma::liberty::Problem {token} {
    if {$token eq "/*"} {
        return "unterminated comment"
    }
    if {$token eq "\""} {
        return "unterminated string"
    }
    if {[string length $token] == 1 && ![string is alnum $token]} {
        if {$token in {( ) , : ; \{ \}}} {
            return "unexpected '$token'"
        }
        return "stray character '$token'"
    }
    return "unexpected '$token'"
}

# find what stops a statement from matching, by walking its small tokens
proc applysigma::liberty::Diagnose {text offset} {
    variable part_pattern
    variable plain_value

    set state name
    set chunk [string range $text $offset [expr {$offset + 100000}]]
    foreach span [regexp -all -inline -indices -- $part_pattern $chunk] {
        set part [string range $chunk {*}$span]
        set at [expr {$offset + [lindex $span 0]}]
        set first [string index $part 0]
        set size [string length $part]
        if {$first eq "\\" && $size > 1} {
            continue
        }
        if {$first eq "/" && $size > 2} {
            set class comment
        } elseif {$first eq "\"" && $size > 1} {
            set class string
        } elseif {[regexp -- $plain_value $part]} {
            set class value
        } else {
            set class $part
        }

        switch -exact -- $state {
            name {
                set colon [string first : $part]
                if {$colon < 0} {
                    set name $part
                    set state after_name
                } else {
                    set name [string range $part 0 $colon-1]
                    set state [expr {$colon == $size - 1 ? "value" : "end"}]
                }
            }
            after_name {
                if {$class eq ":"} {
                    set state value
                } elseif {$class eq "("} {
                    set state list
                } else {
                    return [list $at "expected ':' or '(' after '$name'"]
                }
            }
            value {
                if {$class in {string value}} {
                    set state end
                } elseif {$class eq "comment"} {
                    return [list $at "comment inside attribute '$name'"]
                } elseif {$class in {; "\n"}} {
                    return [list $at "missing value for '$name'"]
                } else {
                    return [list $at "[Problem $part] in attribute '$name'"]
                }
            }
            end {
                if {$class in {\" /*}} {
                    return [list $at [Problem $part]]
                }
                return [list $at "expected ';' or a line end after the value of '$name', found '$part'"]
            }
            list {
                if {$class eq ")"} {
                    set state after_list
                } elseif {$class ni {string value comment , "\n"}} {
                    return [list $at "[Problem $part] in value list of '$name'"]
                }
            }
            after_list {
                if {$class in {\" /*}} {
                    return [list $at [Problem $part]]
                }
                return [list $at "expected ';', '\{' or a line end after '$name (...)', found '$part'"]
            }
        }
    }
    return [list $offset "statement is cut off at the end of the text"]
}

proc applysigma::liberty::SyntaxError {text file index {message ""} {extra 0}} {
    variable pattern
    variable plain_value

    set span [lindex [regexp -all -inline -indices -- $pattern $text] $index]
    set offset [expr {[lindex $span 0] + $extra}]
    if {$message eq ""} {
        set token [string range $text {*}$span]
        if {[string index $token 0] eq "\"" && [string length $token] > 1} {
            set message "unexpected string $token"
        } elseif {[regexp -- $plain_value $token]} {
            lassign [Diagnose $text $offset] offset message
        } else {
            set message [Problem $token]
        }
    }
    set before [string range $text 0 $offset-1]
    set line [expr {[regexp -all \n $before] + 1}]
    set column [expr {$offset - [string last \n $before]}]
    return -code error -level 2 \
        -errorcode [list APPLYSIGMA LIBERTY SYNTAX $file $line $column] \
        "$file:$line:$column: $message"
}

proc applysigma::liberty::parse_file {path} {
    set channel [open $path rb]
    try {
        set data [read $channel]
    } finally {
        close $channel
    }
    if {[string match *.gz $path] && [catch {zlib gunzip $data} data]} {
        error "$path: cannot gunzip: $data"
    }

    # decoded as Latin-1 so that write_file gives back every byte unchanged,
    # ASCII or not
    set text [encoding convertfrom iso8859-1 $data]
    unset data
    if {[string first \0 $text] >= 0} {
        error "$path: binary input (NUL byte), not Liberty"
    }
    set tree [parse_text $text $path]
    if {[llength $tree] == 0} {
        error "$path: empty Liberty file"
    }
    return $tree
}

# writing

proc applysigma::liberty::write {tree} {
    set text ""
    Emit $tree "" text
    return $text
}

proc applysigma::liberty::Emit {nodes pad textVar} {
    upvar 1 $textVar text

    foreach node $nodes {
        switch -exact -- [lindex $node 0] {
            group {
                lassign $node - type arguments children
                append text $pad $type " (" [join $arguments ", "] ") \{\n"
                Emit $children "$pad  " text
                append text $pad "\}\n"
            }
            simple {
                lassign $node - name value quoted
                if {$quoted} {
                    append text $pad $name " : \"" $value "\" ;\n"
                } else {
                    append text $pad $name " : " $value " ;\n"
                }
            }
            complex {
                lassign $node - name values quoted
                set items [lmap value $values flag $quoted {
                    if {$flag} {string cat \" $value \"} else {set value}
                }]
                if {[llength [lsearch -all -exact $quoted 1]] > 1} {
                    append text $pad $name " ( \\\n" \
                        $pad "  " [join $items ", \\\n$pad  "] " \\\n" \
                        $pad ");\n"
                } else {
                    append text $pad $name " (" [join $items ", "] ");\n"
                }
            }
            define {
                append text $pad "define (" [join [lindex $node 1] ", "] ");\n"
            }
            comment {
                append text $pad [lindex $node 1] "\n"
            }
            default {
                Fail "write TREE" "not a Liberty node: [string range $node 0 80]"
            }
        }
    }
}

proc applysigma::liberty::write_file {tree path} {
    set text [write $tree]
    set temporary [file join [file dirname $path] ".[file tail $path].[pid].tmp"]
    try {
        set channel [open $temporary wb]
        if {[string match *.gz $path]} {
            puts -nonewline $channel [zlib gzip [encoding convertto iso8859-1 $text]]
        } else {
            fconfigure $channel -encoding iso8859-1
            puts -nonewline $channel $text
        }
        close $channel
        file rename -force -- $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -- $temporary
        return -options $options $message
    }
    return $path
}

# nodes

proc applysigma::liberty::Kind {node usage} {
    set kind [lindex $node 0]
    if {$kind ni {group simple complex define comment}} {
        Fail $usage "not a Liberty node: [string range $node 0 80]"
    }
    return $kind
}

proc applysigma::liberty::Group {node usage} {
    set kind [Kind $node $usage]
    if {$kind ne "group"} {
        Fail $usage "expected a group, got a $kind node"
    }
    return [lindex $node 3]
}

proc applysigma::liberty::Describe {node} {
    if {[lindex $node 0] eq "group"} {
        return "[lindex $node 1] ([join [lindex $node 2] {, }])"
    }
    return [lindex $node 0]
}

proc applysigma::liberty::kind {node} {
    Kind $node "kind NODE"
}

# define and comment nodes have no type
proc applysigma::liberty::type {node} {
    if {[Kind $node "type NODE"] in {group simple complex}} {
        return [lindex $node 1]
    }
    return ""
}

proc applysigma::liberty::args {node} {
    switch -exact -- [Kind $node "args NODE"] {
        group {return [lindex $node 2]}
        define {return [lindex $node 1]}
    }
    Fail "args NODE" "a [lindex $node 0] node has no arguments"
}

proc applysigma::liberty::children {node} {
    Group $node "children NODE"
}

proc applysigma::liberty::with_children {node children} {
    Group $node "with_children NODE CHILDREN"
    lset node 3 $children
    return $node
}

proc applysigma::liberty::group {type arguments children} {
    list group $type $arguments $children
}

# without QUOTED a value is quoted unless it reads back as one bare word
proc applysigma::liberty::simple {name value {quoted auto}} {
    variable plain_value
    if {$quoted eq "auto"} {
        set quoted [expr {![regexp -- $plain_value $value]}]
    } elseif {![string is boolean -strict $quoted]} {
        Fail "simple NAME VALUE ?QUOTED?" "QUOTED must be 0, 1 or auto, not '$quoted'"
    }
    list simple $name $value [expr {$quoted ? 1 : 0}]
}

proc applysigma::liberty::complex {name values {quoted {}}} {
    if {[llength $quoted] == 0} {
        set quoted [lrepeat [llength $values] 1]
    } elseif {[llength $quoted] != [llength $values]} {
        Fail "complex NAME VALUES ?QUOTED?" \
            "[llength $values] values but [llength $quoted] quote flags"
    }
    list complex $name $values $quoted
}

proc applysigma::liberty::unquote {text} {
    if {[string length $text] >= 2 && [string index $text 0] eq "\""
            && [string index $text end] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

# queries

proc applysigma::liberty::groups {node type {name ""}} {
    set found {}
    foreach child [Group $node "groups NODE TYPE ?NAME?"] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $type
                && ($name eq "" || [unquote [lindex $child 2 0]] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc applysigma::liberty::find {node type name} {
    foreach child [Group $node "find NODE TYPE NAME"] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $type
                && [unquote [lindex $child 2 0]] eq $name} {
            return $child
        }
    }
    Fail "find NODE TYPE NAME" "no $type ($name) in [Describe $node]"
}

proc applysigma::liberty::attr {node name} {
    foreach child [Group $node "attr NODE NAME"] {
        if {[lindex $child 0] eq "simple" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    Fail "attr NODE NAME" "no attribute $name in [Describe $node]"
}

proc applysigma::liberty::attr_or {node name default} {
    foreach child [Group $node "attr_or NODE NAME DEFAULT"] {
        if {[lindex $child 0] eq "simple" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    return $default
}

proc applysigma::liberty::complex_values {node name} {
    foreach child [Group $node "complex_values NODE NAME"] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    Fail "complex_values NODE NAME" "no complex attribute $name in [Describe $node]"
}

# without QUOTED a replaced attribute keeps its quoting
proc applysigma::liberty::set_attr {node name value {quoted auto}} {
    set children [Group $node "set_attr NODE NAME VALUE ?QUOTED?"]
    set position 0
    foreach child $children {
        if {[lindex $child 0] eq "simple" && [lindex $child 1] eq $name} {
            if {$quoted eq "auto"} {
                set quoted [lindex $child 3]
            }
            lset node 3 $position [simple $name $value $quoted]
            return $node
        }
        incr position
    }
    lappend children [simple $name $value $quoted]
    lset node 3 $children
    return $node
}

proc applysigma::liberty::library {tree} {
    set found {}
    foreach node $tree {
        if {[lindex $node 0] eq "group" && [lindex $node 1] eq "library"} {
            lappend found $node
        }
    }
    if {[llength $found] != 1} {
        Fail "library TREE" "expected one library group, found [llength $found]"
    }
    return [lindex $found 0]
}

# tables

proc applysigma::liberty::numbers {text} {
    variable blank
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item $blank]
        if {![string is double -strict $item] || [catch {expr {double($item)}} number]} {
            Fail "numbers TEXT" "'$item' is not a number in \"$text\""
        }
        lappend result $number
    }
    return $result
}

proc applysigma::liberty::table {node} {
    set result {}
    foreach name {index_1 index_2} {
        foreach child [Group $node "table NODE"] {
            if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
                dict set result $name [numbers [join [lindex $child 2] ,]]
                break
            }
        }
    }
    dict set result values [lmap row [complex_values $node values] {numbers $row}]
    return $result
}

proc applysigma::liberty::table_group {type template index1 index2 rows {format %.6g}} {
    set children {}
    if {[llength $index1]} {
        lappend children [complex index_1 [list [Row $index1 $format]]]
    }
    if {[llength $index2]} {
        lappend children [complex index_2 [list [Row $index2 $format]]]
    }
    lappend children [complex values [lmap row $rows {Row $row $format}]]
    group $type [list $template] $children
}

proc applysigma::liberty::Row {numbers format} {
    join [lmap number $numbers {format $format $number}] ", "
}
