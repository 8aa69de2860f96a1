source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace path ::applysigma

test applysigma-read-1 {a folder, a missing file and an unknown encoding are refused by name} -body {
    set dir [makeDirectory applysigma-read]
    list [catch {read_text $dir} a] $a \
        [catch {read_text [file join $dir none.txt]} b] $b \
        [catch {read_text [file join $dir none.txt] latin1} c] $c
} -match glob -result {1 {applysigma-5: */applysigma-read is a folder, not a file} 1 {applysigma-6: cannot read */applysigma-read/none.txt: no such file or directory} 1 {applysigma-4: *}}

test applysigma-read-2 {utf-8, iso8859-1 and binary give the same bytes back, gunzipped where .gz} -body {
    set dir [makeDirectory applysigma-read2]
    set bytes "a\xc3\xa9b\n"
    write_atomic [file join $dir plain.txt] $bytes binary
    write_atomic [file join $dir packed.txt.gz] [zlib gzip $bytes] binary
    list [read_text [file join $dir plain.txt]] \
        [string length [read_text [file join $dir plain.txt] iso8859-1]] \
        [string equal [read_text [file join $dir packed.txt.gz] binary] $bytes]
} -result [list "a\u00e9b\n" 5 1]

test applysigma-read-3 {a .gz file that is not gzip fails} -body {
    set path [makeFile "plain text" applysigma-bad.txt.gz]
    read_text $path
} -returnCodes error -match glob -result {applysigma-8: */applysigma-bad.txt.gz: cannot gunzip: *}

test applysigma-write-1 {a folder that cannot be written is named with the system's reason, never the temporary file} -body {
    list [catch {write_atomic /sys/applysigma.lib x} a] $a
} -match glob -result {1 {applysigma-10: cannot write /sys/applysigma.lib: *}}

test applysigma-write-2 {a path below a regular file names that file} -body {
    set plain [makeFile "" applysigma-plain]
    write_atomic [file join $plain sub out.lib] x
} -returnCodes error -match glob -result {applysigma-12: cannot write */applysigma-plain/sub/out.lib: */applysigma-plain is a file, not a folder}

test applysigma-write-3 {a folder as the target and an unknown translation are refused} -body {
    set dir [makeDirectory applysigma-target]
    list [catch {write_atomic $dir x} a] $a [catch {write_atomic [file join $dir x] x utf-16} b] $b \
        [glob -nocomplain -directory $dir *]
} -match glob -result {1 {applysigma-3: cannot write */applysigma-target: it is a folder} 1 {applysigma-2: *} {}}

cleanupTests
