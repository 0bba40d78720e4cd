# Figures printed by ngspice

# collect the name = value lines that ngspice printed, and refuse a failed run
proc read_values {log} {
    if {[regexp -line {^.*(Error|error:|aborted|Timestep too small|failed!|no such vector).*$} $log line]} {
        error "simulation failed: $line"
    }
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![string is double -strict $value]} {
            error "$name was printed without a number: $value"
        }
        dict set values $name $value
    }
    return $values
}

proc value {values name} {
    if {![dict exists $values $name]} {
        error "$name was not printed"
    }
    return [dict get $values $name]
}
