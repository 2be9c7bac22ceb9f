# Ring sweep

# ring_p_min and ring_n_min had 0.84 um boxes, which cannot hold a device,
# so each has the smallest box that holds a minimum one, turned both ways.
# The bare_ rings keep the old parameters and are built for make
# check-ring-nets only, so signoff/tiles.toml does not list them.
set sweep {
    {name ring_p_min    tap p box {0 0 3.1 1.33}  width 0.34 strap m1 w 0.42 l 0.15 fingers 1}
    {name ring_n_min    tap n box {0 0 1.33 3.1}  width 0.34 strap m1 w 0.42 l 0.15 fingers 1}
    {name ring_p_m2     tap p box {0 0 6 3}       width 0.5  strap m2 w 2    l 0.5  fingers 2}
    {name ring_n_wide   tap n box {0 0 20 12}     width 1    strap m2 w 5    l 2    fingers 3}
    {name ring_p_block  tap p box {0 0 15 9}      width 0.5  strap m1 w 10   l 1    fingers 2}
    {name bare_p_min    tap p box {0 0 0.84 0.84} width 0.34 strap m1}
    {name bare_n_min    tap n box {0 0 0.84 0.84} width 0.34 strap m1}
    {name bare_p_m2     tap p box {0 0 6 3}       width 0.5  strap m2}
    {name bare_n_wide   tap n box {0 0 20 12}     width 1    strap m2}
}
