# ----------------------------------------------------------------
# widths.tcl   width vectors: read, check and list devices
# ----------------------------------------------------------------
namespace eval hustl::widths {
    variable minimum    0.42
    variable gridNm     5

    # bit pitch in met1 tracks of 0.34 um; under 10 tracks the slice's
    # five met3 lanes do not fit
    variable trackPitch 0.34
    variable pitchLeast 10
    variable pitchMost  12
}

# Device names of every schematic, from W=<name> on each device.
proc hustl::widths::devices {{folder ""}} {
    if {$folder eq ""} {
        set folder [hustl::path xschem]
    }
    set names {}
    set files [lsort [glob -nocomplain -directory $folder *.sch]]
    if {[llength $files] == 0} {
        error "no schematic found in $folder"
    }
    foreach file $files {
        set text [hustl::readFile $file schematic]
        foreach {- name} [regexp -all -inline -line {^W=([A-Za-z_]\w*)\s*$} $text] {
            if {$name in $names} {
                error "device $name is named twice in the schematics ([file tail $file])"
            }
            lappend names $name
        }
    }
    return $names
}

# One width, or an error that names the device.
proc hustl::widths::check {device value} {
    variable minimum
    variable gridNm
    if {![string is double -strict $value]} {
        error "device $device: width '$value' is not a number"
    }
    if {$value < $minimum} {
        error "device $device: width $value um is under the minimum of $minimum um"
    }
    set nm [expr {$value * 1000.0}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-6 || $whole % $gridNm != 0} {
        error "device $device: width $value um is off the 0.005 um grid"
    }
    return $value
}

# The pitch entry, or an error that names it.
proc hustl::widths::checkPitch {value} {
    variable pitchLeast
    variable pitchMost
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "entry pitch: '$value' is not a whole number of met1 tracks"
    }
    if {$value < $pitchLeast} {
        error "entry pitch: $value tracks is under $pitchLeast, where the slice's five met3 lanes do not fit"
    }
    if {$value > $pitchMost} {
        error "entry pitch: $value tracks is over $pitchMost, the tallest pitch that the painters and their tests cover"
    }
    return [expr {int($value)}]
}

# Height of the pitch in um.
proc hustl::widths::height {vector} {
    variable trackPitch
    if {![dict exists $vector pitch]} {
        error "the width vector has no pitch entry"
    }
    return [expr {round([dict get $vector pitch] * $trackPitch * 1000) / 1000.0}]
}

# Parse a width vector from text: comments, then a dict of device and width.
proc hustl::widths::parse {text {where "width vector"} {devices ""}} {
    if {$devices eq ""} {
        set devices [devices]
    }
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {llength $body} count] || $count % 2 != 0} {
        error "$where: garbled, expected pairs of device name and width"
    }
    set vector [dict create]
    foreach {device value} $body {
        if {![regexp {^[A-Za-z_]\w*$} $device]} {
            error "$where: garbled, '$device' is not a device name"
        }
        if {[dict exists $vector $device]} {
            error "$where: [expr {$device eq "pitch" ? "entry" : "device"}] $device is given twice"
        }
        if {$device eq "pitch"} {
            if {[catch {checkPitch $value} pitch]} {
                error "$where: $pitch"
            }
            dict set vector pitch $pitch
            continue
        }
        if {$device ni $devices} {
            error "$where: device $device is unknown (not in any schematic)"
        }
        dict set vector $device [check $device $value]
    }
    foreach device $devices {
        if {![dict exists $vector $device]} {
            error "$where: device $device is missing"
        }
    }
    if {![dict exists $vector pitch]} {
        error "$where: entry pitch is missing (the bit pitch in met1 tracks)"
    }
    return $vector
}

proc hustl::widths::read {path {devices ""}} {
    set text [hustl::readFile $path "width vector"]
    return [parse $text "width vector $path" $devices]
}
