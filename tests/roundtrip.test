source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::testdir peer.tcl]

namespace path ::applysigma::liberty

# one shipped file of every family; make roundtrip-all runs them all
set fixed {
    asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
    asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
    asap7sc7p5t_DFFHQNH2V2X_RVT_TT_nldm_FAKE.lib
    asap7sc7p5t_DFFHQNV2X_RVT_TT_nldm_FAKE.lib
    asap7sc7p5t_DFFHQNV4X_RVT_TT_nldm_FAKE.lib
    fakeram7_64x25.lib
    fakeregfile_32x46.lib
}
set kit [file join [applysigma::kit::platform] lib NLDM]
set copies [makeDirectory roundtrip-fixed]

foreach name $fixed {
    test roundtrip-$name "$name parses, writes and parses again to an identical tree" -body {
        set tree [parse_file [file join $kit $name]]
        set copy [file join $copies $name]
        write_file $tree $copy
        set ::written($name) $tree
        expr {[parse_file $copy] eq $tree}
    } -result 1

    # a shipped table that the quick pass left to the exact one would make
    # every read of the kit slow
    test roundtrip-check-$name "every table of $name passes the checks, and the quick pass clears them" -body {
        set tree $::written($name)
        list [applysigma::edit::Quick $tree [applysigma::edit::templates $tree] 1] \
            [applysigma::edit::check_library $tree [file join $kit $name]]
    } -result {1 {}}

    test roundtrip-peer-$name "the peer parser agrees with the tree written to $name" -body {
        set result [peer::compare [file join $copies $name] $::written($name)]
        puts "written $name: [dict get $result summary]"
        list [dict get $result status] [dict get $result summary]
    } -match glob -result {agree {peer: agree *}}

    # a fault of the first parse is written out faithfully and agrees above
    test roundtrip-peer-shipped-$name "the peer parser reads the shipped $name as applysigma does" -body {
        set result [peer::compare [file join $kit $name] $::written($name)]
        puts "shipped $name: [dict get $result summary]"
        unset ::written($name)
        list [dict get $result status] [dict get $result summary]
    } -match glob -result {agree {peer: agree *}}
}

removeDirectory roundtrip-fixed
cleanupTests
