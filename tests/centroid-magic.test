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

# Two-output mirrors
set two {name two type n style rgc w 1 l 1 cw 2 cl 0.5 ratio 5 ratio2 1 aw 1 al 2}

# Build a mirror in a child Magic with a copy of the package that a patch
# has changed; the layout lands in this test's output folder
proc patched {spec patch} {
    set copy [file normalize [file join $::out patched]]
    file delete -force $copy
    file mkdir $copy
    file copy tiles [file join $copy tiles]
    exec patch -s -d $copy -p1 -i [file normalize $patch]
    set script [file join $copy build.tcl]
    set handle [open $script w]
    puts $handle [list package require tiles]
    puts $handle [list tiles::output [file normalize $::out]]
    puts $handle [list tiles::mirror $spec]
    puts $handle "exit 0"
    close $handle
    set here [pwd]
    cd $copy
    set failed [catch {exec magic -dnull -noconsole -rcfile tiles/magicrc $script 2>@1} message]
    cd $here
    if {$failed} {
        error "patched build failed: $message"
    }
    return [file join $::out [dict get $spec name].mag]
}

test centroid-mirror-two {a clean two-output rgc mirror passes on both outputs} -body {
    tiles::mirror $two
    set results [centroid::check [file join $out two.mag]]
    list [statuses [file join $out two.mag]] [llength $results]
} -result {ok 2}
test centroid-mirror-one {a clean one-output cascode mirror passes} {
    tiles::mirror {name one type p style cascode w 1 l 1 cw 1 cl 0.5 ratio 3 fingers 2}
    statuses [file join $out one.mag]
} ok
test centroid-mirror-out2-moved {one out2 unit moved by a pitch (tests/faults/mirror_out2_moved.patch) fails} -body {
    set path [patched [dict merge $two {name moved}] [file join tests faults mirror_out2_moved.patch]]
    set failed {}
    foreach entry [centroid::check $path] {
        if {[lindex $entry 0] eq "fail"} {
            lappend failed [regexp {output out2 is off the input's centroid} [lindex $entry 1]]
        }
    }
    expr {1 in $failed}
} -result 1
test centroid-mirror-ratio2-differs {a second ratio that the layout does not hold fails} {
    statuses [edited two tile_ratio2 2]
} fail
test centroid-mirror-ratio-differs {a first ratio that the layout does not hold fails} {
    statuses [edited two tile_ratio 4]
} fail
test centroid-mirror-ratio2-missing {a mirror without its second ratio is an error} -body {
    statuses [edited two tile_ratio2 ""]
} -returnCodes error -match glob -result {*no tile_ratio2 property*}
test centroid-mirror-fingers-garbled {a garbled finger count is an error} -body {
    statuses [edited two tile_fingers 2x]
} -returnCodes error -match glob -result {*tile_fingers '2x' is not a count*}

cleanupTests
