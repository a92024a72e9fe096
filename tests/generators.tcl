# Helpers for the tests that run a generator in Magic's batch mode

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a generator in a folder of its own under build/SCRATCH and returns
# {status output}. The folder is left for the caller in ::folder.
proc generate {generator words {scratch kit_runs}} {
    global root
    set ::folder [file join $root build $scratch [incr ::run]]
    file delete -force $::folder
    file mkdir $::folder
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $::folder \
            magic -dnull -noconsole -norcfile [file join $root layout $generator.tcl] \
            -- {*}$words out $::folder </dev/null 2>@1
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

# a non-zero exit whose output matches the pattern
proc refused {result pattern} {
    lassign $result status output
    expr {$status ne "0" && [regexp -- $pattern $output]}
}
