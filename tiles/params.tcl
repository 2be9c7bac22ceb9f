# Parameter checks

# Check a parameter dict against a schema of {key kind limit default}.
# A default of "-" makes the key required, and "=key" takes the value that
# an earlier key got. Kinds: um (with a minimum), count (whole number, with
# a minimum), choice (a list), flag, name, box.
proc tiles::params {generator given schema} {
    # Every generator checks its parameters first, so this is where the old
    # files of the cell go: a run that fails at any later point leaves none.
    if {![catch {dict get $given name} name] && [regexp {^[a-z][a-z0-9_]*$} $name]} {
        foreach path [files $name] {
            file delete -force $path
        }
    }
    return [check_params $generator $given $schema]
}

proc tiles::check_params {generator given schema} {
    if {[catch {dict size $given}]} {
        fail "$generator: parameters must be a dict"
    }
    set known {}
    set result {}
    foreach {key kind limit default} $schema {
        lappend known $key
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$default eq "-"} {
            fail "$generator: parameter $key is missing"
        } elseif {[string index $default 0] eq "="} {
            dict set result $key [dict get $result [string range $default 1 end]]
            continue
        } else {
            set value $default
        }
        if {$value eq ""} {
            fail "$generator: parameter $key has no value"
        }
        set raw $value
        switch -- $kind {
            um {
                if {![string is double -strict $value]} {
                    fail "$generator: parameter $key must be a length in um, not '$value'"
                }
                if {$value < $limit - 1e-9} {
                    fail "$generator: parameter $key = $value um is below the minimum of $limit um"
                }
                # halves of every length must stay on the 5 nm grid
                if {[catch {nm $value} value] || $value % 10} {
                    fail "$generator: parameter $key = $raw um is off the 10 nm grid"
                }
            }
            count {
                if {![string is integer -strict $value]} {
                    fail "$generator: parameter $key must be a whole number, not '$value'"
                }
                if {$value < $limit} {
                    fail "$generator: parameter $key = $value is below the minimum of $limit"
                }
            }
            choice {
                if {$value ni $limit} {
                    fail "$generator: parameter $key = '$value' is not one of: [join $limit {, }]"
                }
            }
            flag {
                if {![string is boolean -strict $value]} {
                    fail "$generator: parameter $key must be 0 or 1, not '$value'"
                }
                set value [expr {$value ? 1 : 0}]
            }
            text {}
            name {
                if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                    fail "$generator: parameter $key = '$value' is not a cell name (lower case, digits, underscore)"
                }
            }
            box {
                if {[llength $value] != 4} {
                    fail "$generator: parameter $key must be four coordinates in um"
                }
                set box {}
                foreach coordinate $value {
                    if {![string is double -strict $coordinate]} {
                        fail "$generator: parameter $key has a coordinate '$coordinate' that is not a number"
                    }
                    if {[catch {nm $coordinate} coordinate_nm]} {
                        fail "$generator: parameter $key has a coordinate $coordinate um off the 5 nm grid"
                    }
                    lappend box $coordinate_nm
                }
                lassign $box x1 y1 x2 y2
                if {$x2 - $x1 < $limit || $y2 - $y1 < $limit} {
                    fail "$generator: parameter $key is smaller than [um $limit] um on a side"
                }
                set value $box
            }
            default {
                error "unknown parameter kind $kind"
            }
        }
        dict set result $key $value
    }
    foreach key [dict keys $given] {
        if {$key ni $known} {
            fail "$generator: unknown parameter $key"
        }
    }
    return $result
}
