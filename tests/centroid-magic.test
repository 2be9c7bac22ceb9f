# Common-centroid check tests, run inside Magic

package require tcltest
namespace import tcltest::*
package require tiles
source [file join [file dirname [info script]] .. rules centroid.tcl]

set out [file join build tests centroid]
file delete -force $out
file mkdir $out
tiles::output $out
set centroid::scratch [file join $out scratch]

set nv6 {DACECECEBCECECED DECECECBECECECAD}

# Build an NV array of units k/2 with a given pattern; return the statuses
proc nv {name pattern {columns 16}} {
    tiles::array [list name $name type p w 1 l 1 rows 2 columns $columns style centroid pattern $pattern]
    return [statuses [file join $::out $name.mag]]
}
proc statuses {path} {
    set result {}
    foreach entry [centroid::check $path] {
        lappend result [lindex $entry 0]
    }
    if {"fail" in $result} {
        return fail
    }
    return [lsort -unique $result]
}

# Copy a built layout with one property line replaced
proc edited {name key value} {
    set handle [open [file join $::out $name.mag]]
    set text [read $handle]
    close $handle
    if {$value eq ""} {
        regsub -line "^string $key .*\n" $text "" text
    } else {
        regsub -line "^string $key .*$" $text "string $key $value" text
    }
    set path [file join $::out ${name}_$key.mag]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Swap the units at two places of the bottom row
proc swapped {row first second} {
    set a [string index $row $first]
    set b [string index $row $second]
    return [string replace [string replace $row $first $first $b] $second $second $a]
}

test centroid-nv6 {the clean NV array, n = 6, passes} {
    nv clean6 [join $nv6]
} ok
test centroid-nv1 {the NV array with n = 1 passes} {
    nv clean1 "DACEBD DBECAD" 6
} ok
test centroid-wide-moved {a wide unit moved by one pitch fails} {
    nv wide_moved "[swapped [lindex $nv6 0] 14 15] [lindex $nv6 1]"
} fail
test centroid-narrow-moved {a narrow unit moved by one pitch fails} {
    nv narrow_moved "[swapped [lindex $nv6 0] 0 1] [lindex $nv6 1]"
} fail
test centroid-swapped {two units of different devices swapped fails} {
    nv swapped "[swapped [lindex $nv6 0] 8 9] [lindex $nv6 1]"
} fail
test centroid-fingers-differ {fingers that the pattern does not account for fail} {
    statuses [edited clean6 tile_fingers 2]
} fail
test centroid-pattern-missing {a centroid array without its pattern is an error} -body {
    statuses [edited clean6 tile_pattern ""]
} -returnCodes error -match glob -result {*no tile_pattern property*}
test centroid-pattern-garbled {a garbled pattern is an error} -body {
    statuses [edited clean6 tile_pattern "DAC?ECECEBCECECED DECECECBECECECAD"]
} -returnCodes error -match glob -result {*is not 2 x 16 letters*}
test centroid-pattern-short {a pattern one unit short is an error} -body {
    statuses [edited clean6 tile_pattern "DACECECEBCECECE DECECECBECECECAD"]
} -returnCodes error -match glob -result {*is not 2 x 16 letters*}
test centroid-layout-missing {a missing layout is an error} -body {
    statuses [file join $out no_such_array.mag]
} -returnCodes error -match glob -result {*missing*}
test centroid-layout-garbled {a garbled layout is an error} -body {
    statuses [file join [file dirname [info script]] cases rings garbled.mag]
} -returnCodes error -match glob -result {*unparsed line*}
test centroid-plain {a plain array is not judged} {
    tiles::array {name plain type n w 0.42 l 0.15 rows 1 columns 3 pattern AAB}
    statuses [file join $out plain.mag]
} {}

cleanupTests
