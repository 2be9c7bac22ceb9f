# Mirror sweep for the post script's tests
set sweep {
    {name one_out type n style cascode w 1 l 1 cw 1 cl 0.5 ratio 2}
    {name two_out type n style rgc     w 2 l 1 cw 4 cl 0.5 ratio 5 ratio2 1}
}
