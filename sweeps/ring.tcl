# Ring sweep
set sweep {
    {name ring_p_min   tap p box {0 0 0.84 0.84} width 0.34 strap m1}
    {name ring_n_min   tap n box {0 0 0.84 0.84} width 0.34 strap m1}
    {name ring_p_m2    tap p box {0 0 6 3}       width 0.5  strap m2}
    {name ring_n_wide  tap n box {0 0 20 12}     width 1    strap m2}
}
