# Array sweep
set sweep {
    {name array_nv6   type p w 1    l 1    fingers 1 rows 2 columns 16 style centroid pattern "DACECECEBCECECED DECECECBECECECAD"}
    {name array_nv1   type p w 1    l 1    fingers 1 rows 2 columns 6  style centroid pattern "DACEBD DBECAD"}
    {name array_n_id  type n w 0.42 l 0.15 fingers 2 rows 1 columns 6  style plain    pattern "ABABAB"}
    {name array_n_cc  type n w 2    l 0.5  fingers 3 rows 2 columns 4  style centroid pattern "ABBA BAAB"}
    {name array_p_big type p w 5    l 2    fingers 2 rows 3 columns 4  style plain    pattern "DABD DBAD DABD"}
    {name array_n_dnw type n w 2    l 0.5  fingers 2 rows 1 columns 3  style plain    pattern "DAD" dnwell 1}
}
