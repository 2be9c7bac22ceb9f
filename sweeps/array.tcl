# Array sweep
set sweep {
    {name array_nv6   type p w 1    l 1    fingers 1 rows 2 columns 16 style centroid pattern "DACECECEBCECECED DECECECBECECECAD"}
    {name array_nv1   type p w 1    l 1    fingers 1 rows 2 columns 6  style centroid pattern "DACEBD DBECAD"}
    {name array_n_id  type n w 0.42 l 0.15 fingers 2 rows 1 columns 6  style plain    pattern "ABABAB"}
    {name array_n_cc  type n w 2    l 0.5  fingers 3 rows 2 columns 4  style centroid pattern "ABBA BAAB"}
    {name array_p_big type p w 5    l 2    fingers 2 rows 3 columns 4  style plain    pattern "DABD DBAD DABD"}
    {name array_n_dnw type n w 2    l 0.5  fingers 2 rows 1 columns 3  style plain    pattern "DAD" dnwell 1}
}

# Cells at the edge of the latch-up reach: 10 nm more width is refused
lappend sweep \
    {name array_n_reach type n w 11.22 l 1 fingers 2 rows 2 columns 8 style centroid pattern "DABBAABD DBAABBAD"} \
    {name array_p_reach type p w 11.22 l 1 fingers 2 rows 2 columns 8 style centroid pattern "DABBAABD DBAABBAD"}

# The block's arrays at the sizes of the sizing study. Each NV pair sits in
# an n-well of its own on its tail net (the common source), and the block
# places the second pair's array as the mirror image of the first; each
# follower sits in a p-well over a deep n-well with its body on its source,
# in two rows so that its nets leave on metal3 trunks like the others'; the
# tails share a vdd well and the sinks the substrate.
source [file join [file dirname [info script]] .. sizing sizes.tcl]
lappend sweep {*}[apply {{path} {
    set sizes [sizes::read $path]
    set cells {}
    dict with sizes nv {
        set pattern [tiles::array::symmetric [dict create A 2 C [expr {2 * $n}]] 2 1]
        lappend cells [list name array_block_nv type p w $unit_w l $unit_l rows 2 \
            columns [string length [lindex $pattern 0]] style centroid pattern $pattern common 1 bulk s]
        set tails [tiles::array::symmetric [dict create A $tail_units B $tail_units] 4 1]
        lappend cells [list name array_block_tail type p w [dict get $sizes bias p_w] l [dict get $sizes bias p_l] rows 4 \
            columns [string length [lindex $tails 0]] style centroid pattern $tails common 1 bulk s]
    }
    dict with sizes follower {
        set pattern [tiles::array::symmetric [dict create A $units] 2 1]
        lappend cells [list name array_block_follower type n w $w l $l rows 2 columns [string length [lindex $pattern 0]] \
            style centroid pattern $pattern common 1 bulk s dnwell 1]
        set sinks [tiles::array::symmetric [dict create A $sink_units B $sink_units] 2 1]
        lappend cells [list name array_block_sink type n w [dict get $sizes bias n_w] l [dict get $sizes bias n_l] rows 2 \
            columns [string length [lindex $sinks 0]] style centroid pattern $sinks common 1 bulk s]
    }
    return $cells
}} [file join [file dirname [info script]] .. sizing dota_nv.sizes]]
