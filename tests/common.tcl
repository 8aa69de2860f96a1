package require tcltest 2.5
namespace import -force tcltest::*

set ::testdir [file dirname [file normalize [info script]]]
set ::root [file dirname $::testdir]
set ::auto_path [linsert $::auto_path 0 [file join $::root lib]]
package require applysigma

# makeFile and makeDirectory write here, never over the project's own files
file mkdir [file join $::root build tests]
configure -tmpdir [file join $::root build tests]
