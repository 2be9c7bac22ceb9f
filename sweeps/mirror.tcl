# Mirror sweep
set sweep {
    {name mirror_n_min   type n style cascode w 0.42 l 0.15 cw 0.42 cl 0.5  ratio 1}
    {name mirror_n_cas   type n style cascode w 2    l 1    cw 2    cl 0.5  ratio 1 fingers 2}
    {name mirror_p_cas8  type p style cascode w 1    l 2    cw 1    cl 0.5  ratio 8}
    {name mirror_p_wide  type p style cascode w 10   l 4    cw 10   cl 1    ratio 2 fingers 2 dummies 2}
    {name mirror_n_rgc8  type n style rgc     w 2    l 1    cw 4    cl 0.5  ratio 8 aw 1 al 2}
    {name mirror_p_rgc1  type p style rgc     w 4    l 2    cw 20   cl 0.15 ratio 1 aw 0.42 al 16}
    {name mirror_n_rgc51 type n style rgc     w 2    l 1    cw 4    cl 0.5  ratio 5 ratio2 1 aw 1 al 2}
    {name mirror_p_cas51 type p style cascode w 5    l 1    cw 5    cl 0.5  ratio 5 ratio2 1}
}
