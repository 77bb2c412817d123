namespace eval helpers {
    variable scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests]
}

# a copy of a case file without the line that sets one parameter, removed
# with the suite
proc helpers::withoutParam {path key name} {
    variable scratch
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -glob $lines "set param($key) *"]
    if {[llength $kept] == [llength $lines]} {
        error "$path sets no param($key) to leave out"
    }
    file mkdir $scratch
    return [tcltest::makeFile [join $kept \n] $name $scratch]
}
