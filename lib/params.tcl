# Parameter checks

# Merge the defaults and reject unknown keys
proc ::rechold::merge_params {primitive defaults params} {
    if {[catch {dict size $params}]} {
        error "$primitive: parameters are not a dictionary"
    }
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "$key: unknown parameter of $primitive"
        }
    }
    set merged [dict merge $defaults $params]
    dict for {key value} $merged {
        if {$value eq "required"} {
            error "$key: required parameter of $primitive is missing"
        }
    }
    return $merged
}

proc ::rechold::require_number {params key {min ""} {max ""}} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$key: '$value' is not a number"
    }
    if {$min ne "" && $value < $min} {
        error "$key: $value is below $min"
    }
    if {$max ne "" && $value > $max} {
        error "$key: $value is above $max"
    }
    return $value
}

proc ::rechold::require_count {params key min {max ""}} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        error "$key: '$value' is not a whole number"
    }
    if {$value < $min} {
        error "$key: $value is below $min"
    }
    if {$max ne "" && $value > $max} {
        error "$key: $value is above $max"
    }
    return $value
}

proc ::rechold::require_choice {params key choices} {
    set value [dict get $params $key]
    if {$value ni $choices} {
        error "$key: '$value' is not one of [join $choices {, }]"
    }
    return $value
}

proc ::rechold::require_name {params key} {
    set value [dict get $params $key]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$key: '$value' is not a valid cell or net name"
    }
    return $value
}
