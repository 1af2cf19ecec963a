#!/usr/bin/env tclsh
# tclsh benches/run_deck.tcl DECK NAME=VALUE...
# Runs one bench deck at the corner that signoff gives, with the given .param values after the deck's
# own, and prints every figure that it echoes. A bench deck whose setting no corner holds (such as
# APSEL) runs this way as a bench of its own.

proc fail {message} {
    puts stderr "run_deck: $message"
    exit 1
}

source [file join [pwd] benches decks.tcl]

if {[llength $argv] < 1} {
    fail "no deck given"
}
set deck [lindex $argv 0]
set params {}
foreach setting [lrange $argv 1 end] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $setting -> key value]} {
        fail "'$setting' is not NAME=VALUE"
    }
    lappend params $key $value
}

set values [finish [start $deck [file rootname $deck] $params] {}]
if {[dict size $values] == 0} {
    fail "$deck printed no figure"
}
dict for {key value} $values {
    puts "$key = $value"
}
