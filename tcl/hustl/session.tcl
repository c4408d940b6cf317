# ----------------------------------------------------------------
# session.tcl   one ngspice process driven through a pipe
# ----------------------------------------------------------------
namespace eval hustl::session {
    variable count 0
}

# Start ngspice on a deck in a folder of its own; returns a session dict.
# ngspice reads .spiceinit from its working folder, so the folder is
# entered only while the process starts.
proc hustl::session::start {deck folder name} {
    file mkdir $folder
    set folder [file normalize $folder]
    hustl::writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    hustl::writeFile [file join $folder $name.cir] "$deck\n"
    set log [open [file join $folder $name.log] w]
    set here [pwd]
    cd $folder
    set status [catch {open [list | ngspice -p $name.cir 2>@1] r+} channel]
    cd $here
    if {$status} {
        close $log
        error "ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel log $log folder $folder name $name marks 0]
    talk session {}
    return $session
}

# Send commands and read what ngspice prints up to a marker; every line
# goes to the log. End of output before the marker means ngspice stopped.
proc hustl::session::talk {sessionVar commands} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    set log [dict get $session log]
    dict incr session marks
    set mark "@end [dict get $session marks]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $mark"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            catch {close $channel}
            error "ngspice stopped before answering, see [file join [dict get $session folder] [dict get $session name].log]"
        }
        puts $log $line
        if {$line eq $mark} break
        lappend lines $line
    }
    flush $log
    return [join $lines \n]
}

proc hustl::session::stop {sessionVar} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    catch {puts $channel quit}
    set status [catch {close $channel} message options]
    close [dict get $session log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] != 0} {
            error "ngspice ended with exit status [lindex $code 2]"
        }
    }
}
