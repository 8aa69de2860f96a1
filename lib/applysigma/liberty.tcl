namespace eval applysigma::liberty {
    namespace export parse_text parse_file write write_file \
        kind type args children with_children group simple complex unquote \
        groups find attr attr_or complex_values set_attr library \
        numbers decimal table table_group read_file roundtrip count_groups \
        group_line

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
        STRING      {"(?:[^"\\\n]|\\(?:[ \t\r]*\n|["\\]))*"}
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
    variable whole_statement ^(?:[Rule STATEMENT])\$
    variable plain_value ^(?:[Rule VALUE])\$
    variable plain_list "^(?:[Rule VALUE])(?:\\s*,\\s*(?:[Rule VALUE]))*\$"
    variable brace_pattern "[Rule COMMENT]|[Rule STRING]|\\\{"
}

proc applysigma::liberty::Fail {id usage message} {
    catch {fail $id "applysigma::liberty::$usage: $message"} message options
    dict set options -level 2
    return -options $options $message
}

# parsing

# the token loop tests with if and not switch.  A switch with backslashed
# patterns is not compiled inline, and in a proc loaded by source its bodies
# were then compiled again for every token, which doubled the parse time.
proc applysigma::liberty::parse_text {text {file <text>}} {
    variable pattern
    variable blank
    variable plain_value

    set tokens [regexp -all -inline -- $pattern $text]
    set depth 0
    set kids(0) {}
    set index -1
    set resume 0
    try {
        foreach token $tokens {
            incr index

            # tokens inside a statement that Recover has read
            if {$resume} {
                lassign [lindex $spans $index] from to
                if {$from < $resume} {
                    if {$to >= $resume} {
                        SyntaxError $text $file $index liberty-39 "statement ends inside '$token'"
                    }
                    continue
                }
                set resume 0
            }

            set last [string index $token end]
            if {$last eq ";" || $last eq "\n"} {
                if {[string index $token 0] eq "\\"} {
                    continue
                }
                if {$token eq ";"} {
                    SyntaxError $text $file $index liberty-16 "unexpected ';'"
                }
                lappend kids($depth) [Statement $token]
            } elseif {$last eq "\{"} {
                if {$token eq "\{"} {
                    SyntaxError $text $file $index liberty-17 "'\{' without a group header"
                }
                lassign [Header $token] type arguments comments
                lappend kids($depth) {*}$comments
                incr depth
                set kids($depth) {}
                set head($depth) [list $type $arguments $index]
            } elseif {$last eq "\}"} {
                if {$depth == 0} {
                    SyntaxError $text $file $index liberty-18 "unbalanced '\}'"
                }
                lassign $head($depth) type arguments
                set node [list group $type $arguments $kids($depth)]
                unset kids($depth)
                incr depth -1
                lappend kids($depth) $node
            } elseif {$last eq "/" && $token ne "/"} {
                lappend kids($depth) [list comment $token]
            } elseif {[regexp -- $plain_value $token]} {

                # a statement that a comment breaks up
                if {![info exists spans]} {
                    set spans [regexp -all -inline -indices -- $pattern $text]
                }
                set recovered [Recover $text [lindex $spans $index 0]]
                if {![llength $recovered]} {
                    SyntaxError $text $file $index
                }
                lassign $recovered resume token comments
                lappend kids($depth) {*}$comments
                if {[string index $token end] eq "\{"} {
                    lassign [Header $token] type arguments comments
                    lappend kids($depth) {*}$comments
                    incr depth
                    set kids($depth) {}
                    set head($depth) [list $type $arguments $index]
                } else {
                    lappend kids($depth) [Statement $token]
                }
            } else {
                SyntaxError $text $file $index
            }
        }
    } trap {APPLYSIGMA LIBERTY LIST} {message options} {
        lassign [lrange [dict get $options -errorcode] 3 4] at id
        SyntaxError $text $file $index $id $message \
            [expr {[string first ( $token] + 1 + $at}]
    }

    if {$depth > 0} {
        lassign $head($depth) type arguments index
        SyntaxError $text $file $index liberty-19 \
            "unbalanced '\{': group $type ([join $arguments {, }]) is not closed"
    }
    return $kids(0)
}

proc applysigma::liberty::Header {token} {
    variable blank
    set open [string first ( $token]
    set type [string trimright [string range $token 0 $open-1] $blank]
    set inner [string range $token $open+1 [string last ) $token]-1]
    return [list $type {*}[Arguments $inner]]
}

# Comments after a colon, between ')' and '{', or holding a quote or a
# parenthesis stop a statement from matching as one token.  The statement
# from OFFSET is read again with its comments blanked out, keeping every
# offset, and must then match.  Returns {END TEXT COMMENTS} or nothing.
proc applysigma::liberty::Recover {text offset} {
    variable part_pattern
    variable whole_statement

    set clean ""
    set comments {}
    set depth 0
    set previous ""
    set count 0
    set position $offset
    set closed 0
    while {[regexp -start $position -indices -- $part_pattern $text span]} {
        lassign $span from to
        set part [string range $text $from $to]
        append clean [string range $text $position $from-1]
        set position [expr {$to + 1}]
        if {[string index $part 0] eq "/" && [string length $part] > 2} {
            lappend comments [list comment $part]
            append clean [string repeat " " [string length $part]]
            continue
        }
        append clean $part
        if {$part eq "("} {
            incr depth
        } elseif {$part eq ")"} {
            incr depth -1
        } elseif {$depth == 0 && $part in {; \{ \}}} {
            set closed [expr {$part ne "\}"}]
            break
        } elseif {$depth == 0 && $part eq "\n" && $count >= 2 && $previous ne ":"} {
            set closed 1
            break
        }
        if {$depth == 0 && $part ne "\n"} {
            incr count
            set previous $part
        }
    }
    if {!$closed || ![llength $comments] || ![regexp -- $whole_statement $clean]} {
        return {}
    }
    return [list $position $clean $comments]
}

# Comments that stood inside the statement go straight into the caller's
# kids($depth) ahead of the node, which keeps a list and an expansion out of
# the path that nearly every statement takes.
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
        lassign [Arguments $inner] arguments comments
        if {[llength $arguments] != 3} {
            ListProblem liberty-37 0 "define takes three arguments, not [llength $arguments]"
        }
    } else {
        lassign [Items $inner] values quoted comments
    }
    if {[llength $comments]} {
        upvar 1 kids kids depth depth
        lappend kids($depth) {*}$comments
    }
    if {$name eq "define"} {
        return [list define $arguments]
    }
    return [list complex $name $values $quoted]
}

# group and define arguments keep their quotes
proc applysigma::liberty::Arguments {inner} {
    variable plain_value

    set trimmed [string trim $inner " \t\r\n"]
    if {$trimmed eq ""} {
        return {{} {}}
    }
    if {[regexp -- $plain_value $trimmed]} {
        return [list [list $trimmed] {}]
    }
    lassign [Items $inner] values quoted comments
    set arguments [lmap value $values flag $quoted {
        if {$flag} {string cat \" $value \"} else {set value}
    }]
    return [list $arguments $comments]
}

# split a value list into texts, quote flags and the comments among them
proc applysigma::liberty::Items {inner} {
    variable plain_list

    set trimmed [string trim $inner " \t\r\n"]
    if {$trimmed eq ""} {
        return {{} {} {}}
    }

    # one quoted value
    set last [expr {[string length $trimmed] - 1}]
    if {[string index $trimmed 0] eq "\"" && [string first \" $trimmed 1] == $last} {
        return [list [list [string range $trimmed 1 end-1]] 1 {}]
    }

    # unquoted values
    set quote [string first \" $inner]
    if {$quote < 0} {
        if {[regexp -- $plain_list $trimmed]} {
            set values [lmap value [split $trimmed ,] {string trim $value}]
            return [list $values [lrepeat [llength $values] 0] {}]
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
            return [list $values [lrepeat [llength $values] 1] {}]
        }
    }
    return [Parts $inner]
}

# a comment inside a value list has no place of its own in the tree, so it
# becomes a comment node ahead of the statement
proc applysigma::liberty::Parts {inner} {
    variable part_pattern
    variable plain_value

    set values {}
    set quoted {}
    set comments {}
    set expect value
    foreach span [regexp -all -inline -indices -- $part_pattern $inner] {
        set part [string range $inner {*}$span]
        set first [string index $part 0]
        set problem {}
        set size [string length $part]
        if {$part eq "\n" || ($first eq "\\" && $size > 1)} {
            continue
        } elseif {$first eq "/" && $size > 2} {
            lappend comments [list comment $part]
        } elseif {$part eq ","} {
            if {$expect eq "value"} {
                set problem {liberty-33 "unexpected ','"}
            }
            set expect value
        } elseif {$first eq "\"" && $size > 1} {
            if {$expect ne "value"} {
                set problem [list liberty-34 "missing ',' before $part"]
            }
            lappend values [string range $part 1 end-1]
            lappend quoted 1
            set expect comma
        } elseif {![regexp -- $plain_value $part]} {
            set problem [Problem $part]
        } elseif {$expect ne "value"} {
            set problem [list liberty-35 "missing ',' before '$part'"]
        } else {
            lappend values $part
            lappend quoted 0
            set expect comma
        }
        if {[llength $problem]} {
            ListProblem [lindex $problem 0] [lindex $span 0] [lindex $problem 1]
        }
    }
    if {$expect eq "value" && [llength $values]} {
        ListProblem liberty-36 [string length $inner] "value list ends with ','"
    }
    return [list $values $quoted $comments]
}

# errors

# a problem inside a value list, thrown up to parse_text, which reports it at
# its line and column
proc applysigma::liberty::ListProblem {id offset message} {
    return -code error -level 2 -errorcode [list APPLYSIGMA LIBERTY LIST $offset $id] $message
}

# id and message for a token that cannot start or continue a statement
proc applysigma::liberty::Problem {token} {
    if {$token eq "/*"} {
        return {liberty-26 "unterminated comment"}
    }
    if {$token eq "\""} {
        return {liberty-27 "unterminated string"}
    }
    if {$token eq "\\"} {
        return {liberty-38 "bad escape: a backslash outside a string must end its line"}
    }
    if {[string length $token] == 1 && ![string is alnum $token]
            && $token ni {( ) , : ; \{ \}}} {
        return [list liberty-29 "stray character '$token'"]
    }
    return [list liberty-28 "unexpected '$token'"]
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
        if {($first eq "\\" && $size > 1) || ($first eq "/" && $size > 2)} {
            continue
        }
        if {$part eq "\\"} {
            return [list $at {*}[Problem $part]]
        }
        if {$part eq "\"" && [llength [set escape [BadEscape $text $at]]]} {
            return $escape
        }
        if {$first eq "\"" && $size > 1} {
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
                    return [list $at liberty-21 "expected ':' or '(' after '$name'"]
                }
            }
            value {
                if {$class in {string value}} {
                    set state end
                } elseif {$class in {; "\n"}} {
                    return [list $at liberty-23 "missing value for '$name'"]
                } else {
                    return [list $at liberty-24 "[lindex [Problem $part] 1] in attribute '$name'"]
                }
            }
            end {
                if {$class in {\" /*}} {
                    return [list $at {*}[Problem $part]]
                }
                return [list $at liberty-25 "expected ';' or a line end after the value of '$name', found '$part'"]
            }
            list {
                if {$class eq ")"} {
                    set state after_list
                } elseif {$class ni {string value , "\n"}} {
                    return [list $at liberty-30 "[lindex [Problem $part] 1] in value list of '$name'"]
                }
            }
            after_list {
                if {$class in {\" /*}} {
                    return [list $at {*}[Problem $part]]
                }
                return [list $at liberty-31 "expected ';', '\{' or a line end after '$name (...)', found '$part'"]
            }
        }
    }
    return [list $offset liberty-32 "statement is cut off at the end of the text"]
}

# where a string that did not match fails on a bad escape
proc applysigma::liberty::BadEscape {text at} {
    set chunk [string range $text $at [expr {$at + 100000}]]
    if {[regexp -indices {^"(?:[^"\\\n]|\\(?:[ \t\r]*\n|["\\]))*(\\)(?![ \t\r]*\n|["\\])} $chunk -> slash]} {
        set slash [lindex $slash 0]
        return [list [expr {$at + $slash}] liberty-41 \
            "bad escape '[string range $chunk $slash $slash+1]' in a string"]
    }
    return {}
}

proc applysigma::liberty::Position {text offset} {
    set before [string range $text 0 $offset-1]
    list [expr {[regexp -all \n $before] + 1}] [expr {$offset - [string last \n $before]}]
}

# without an id the problem is found from the token at INDEX
proc applysigma::liberty::SyntaxError {text file index {id ""} {message ""} {extra 0}} {
    variable pattern
    variable plain_value

    set span [lindex [regexp -all -inline -indices -- $pattern $text] $index]
    set offset [expr {[lindex $span 0] + $extra}]
    if {$id eq ""} {
        set token [string range $text {*}$span]
        if {[string index $token 0] eq "\"" && [string length $token] > 1} {
            set id liberty-20
            set message "unexpected string $token"
        } elseif {$token eq "\"" && [llength [set escape [BadEscape $text $offset]]]} {
            lassign $escape offset id message
        } elseif {[regexp -- $plain_value $token]} {
            lassign [Diagnose $text $offset] offset id message
        } else {
            lassign [Problem $token] id message
        }
    }
    lassign [Position $text $offset] line column
    catch {fail $id "$file:$line:$column: $message"} message options
    dict lappend options -errorcode $file $line $column
    dict set options -level 2
    return -options $options $message
}

proc applysigma::liberty::parse_file {path} {
    Tree [read_file $path] $path
}

proc applysigma::liberty::Tree {text path} {
    set tree [parse_text $text $path]
    if {[llength $tree] == 0} {
        fail liberty-15 "$path: empty Liberty file"
    }
    return $tree
}

# read as Latin-1, so that write_file gives back every byte as it was
proc applysigma::liberty::read_file {path} {
    set text [read_text $path iso8859-1]
    set nul [string first \0 $text]
    if {$nul >= 0} {
        lassign [Position $text $nul] line column
        catch {fail liberty-14 "$path:$line:$column: binary input (NUL byte), not Liberty"} message options
        dict lappend options -errorcode $path $line $column
        return -options $options $message
    }
    return $text
}

# line of group ORDINAL, from 0
proc applysigma::liberty::group_line {text ordinal} {
    variable brace_pattern
    set count -1
    foreach span [regexp -all -inline -indices -- $brace_pattern $text] {
        set from [lindex $span 0]
        if {[string index $text $from] eq "\{" && [incr count] == $ordinal} {
            return [lindex [Position $text $from] 0]
        }
    }
    Fail liberty-42 "group_line TEXT ORDINAL" \
        "the text holds [incr count] groups, so none has ordinal $ordinal"
}

# parse, write to COPY and parse again
proc applysigma::liberty::roundtrip {path copy} {
    set start [clock microseconds]
    set text [read_file $path]
    set tree [Tree $text $path]
    edit::check_library $tree $path $text
    write_file $tree $copy
    set again [parse_file $copy]
    set seconds [expr {([clock microseconds] - $start) * 1e-6}]
    dict create file $path copy $copy bytes [string length $text] \
        groups [count_groups $tree] seconds [format %.2f $seconds] \
        identical [expr {$again eq $tree}]
}

proc applysigma::liberty::count_groups {nodes} {
    set count 0
    foreach node $nodes {
        if {[lindex $node 0] eq "group"} {
            incr count [expr {1 + [count_groups [lindex $node 3]]}]
        }
    }
    return $count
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
                Fail liberty-1 "write TREE" "not a Liberty node: [string range $node 0 80]"
            }
        }
    }
}

proc applysigma::liberty::write_file {tree path} {
    set text [write $tree]
    if {[string match *.gz $path]} {
        return [write_atomic $path [zlib gzip [encoding convertto iso8859-1 $text]] binary]
    }
    return [write_atomic $path $text iso8859-1]
}

# nodes

proc applysigma::liberty::Kind {node usage} {
    set kind [lindex $node 0]
    if {$kind ni {group simple complex define comment}} {
        Fail liberty-2 $usage "not a Liberty node: [string range $node 0 80]"
    }
    return $kind
}

proc applysigma::liberty::Group {node usage} {
    set kind [Kind $node $usage]
    if {$kind ne "group"} {
        Fail liberty-3 $usage "expected a group, got a $kind node"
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
    Fail liberty-4 "args NODE" "a [lindex $node 0] node has no arguments"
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
        Fail liberty-5 "simple NAME VALUE ?QUOTED?" "QUOTED must be 0, 1 or auto, not '$quoted'"
    }
    list simple $name $value [expr {$quoted ? 1 : 0}]
}

proc applysigma::liberty::complex {name values {quoted {}}} {
    if {[llength $quoted] == 0} {
        set quoted [lrepeat [llength $values] 1]
    } elseif {[llength $quoted] != [llength $values]} {
        Fail liberty-6 "complex NAME VALUES ?QUOTED?" \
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
    Fail liberty-7 "find NODE TYPE NAME" "no $type ($name) in [Describe $node]"
}

proc applysigma::liberty::attr {node name} {
    foreach child [Group $node "attr NODE NAME"] {
        if {[lindex $child 0] eq "simple" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    Fail liberty-8 "attr NODE NAME" "no attribute $name in [Describe $node]"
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
    Fail liberty-9 "complex_values NODE NAME" "no complex attribute $name in [Describe $node]"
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

# the one library group
proc applysigma::liberty::library {tree {where ""}} {
    set found {}
    foreach node $tree {
        if {[lindex $node 0] eq "group" && [lindex $node 1] eq "library"} {
            lappend found $node
        }
    }
    if {[llength $found] != 1} {
        if {$where eq ""} {
            set where "applysigma::liberty::library TREE"
        }
        fail liberty-10 "$where: expected one library group, found [llength $found]"
    }
    return [lindex $found 0]
}

# tables

# a plain decimal such as -1.5e-3 that is finite as a double.  string is
# double also takes 0x10, 0b11, 0o7 and 1e400 (Inf), and expr reads 010 as
# octal 8, so the value is read with scan.
proc applysigma::liberty::decimal {text} {
    expr {[regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text]
        && abs([scan $text %g]) <= 1.7976931348623157e308}
}

# decimals of a value list
proc applysigma::liberty::numbers {text {where ""}} {
    variable blank
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item $blank]
        if {![decimal $item]} {
            if {$where eq ""} {
                set where "applysigma::liberty::numbers TEXT"
            }
            fail liberty-11 "$where: '$item' is not a decimal number in \"$text\""
        }
        lappend result [scan $item %g]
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
