# Pair sweep. The cells named _l15 and _l18 hold two dummies at short gate
# lengths, where neighbouring dummy pads stood closer than the poly spacing.
set sweep {
    {name pair_n_min   type n w 0.42 l 0.15 fingers 1 style interdigitated dummies 1}
    {name pair_n_id2   type n w 1    l 0.15 fingers 2 style interdigitated dummies 1}
    {name pair_n_id3   type n w 2    l 0.5  fingers 3 style interdigitated dummies 0}
    {name pair_n_cc2   type n w 1    l 0.15 fingers 2 style centroid       dummies 1}
    {name pair_n_cc4   type n w 4    l 1    fingers 4 style centroid       dummies 2}
    {name pair_n_long  type n w 0.42 l 4    fingers 1 style interdigitated dummies 1}
    {name pair_p_min   type p w 0.42 l 0.15 fingers 1 style interdigitated dummies 1}
    {name pair_p_id2   type p w 2    l 0.5  fingers 2 style interdigitated dummies 0}
    {name pair_p_id5   type p w 1    l 0.15 fingers 5 style interdigitated dummies 1}
    {name pair_p_cc2   type p w 0.42 l 2    fingers 2 style centroid       dummies 1}
    {name pair_p_cc6   type p w 5    l 0.5  fingers 6 style centroid       dummies 2}
    {name pair_p_wide  type p w 10   l 1    fingers 2 style centroid       dummies 1}
    {name pair_n_id_l15 type n w 1    l 0.15 fingers 2 style interdigitated dummies 2}
    {name pair_n_id_l18 type n w 0.42 l 0.18 fingers 1 style interdigitated dummies 2}
    {name pair_n_cc_l15 type n w 2.93 l 0.15 fingers 6 style centroid       dummies 2}
    {name pair_n_cc_l18 type n w 1    l 0.18 fingers 2 style centroid       dummies 2}
    {name pair_p_id_l15 type p w 1    l 0.15 fingers 3 style interdigitated dummies 2}
    {name pair_p_id_l18 type p w 2    l 0.18 fingers 2 style interdigitated dummies 2}
    {name pair_p_cc_l15 type p w 1    l 0.15 fingers 2 style centroid       dummies 2}
    {name pair_p_cc_l18 type p w 0.42 l 0.18 fingers 4 style centroid       dummies 2}
}

# Cells at the edge of the latch-up reach: 10 nm more width is refused
lappend sweep \
    {name pair_n_reach type n w 25.87 l 1 fingers 12 style centroid dummies 1} \
    {name pair_p_reach type p w 25.87 l 1 fingers 12 style centroid dummies 1}
