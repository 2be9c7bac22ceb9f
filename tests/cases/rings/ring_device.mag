magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 100 100 130 300
<< psubdiff >>
rect -68 -68 468 0
rect -68 400 468 468
rect -68 0 0 400
rect 400 0 468 400
<< properties >>
string tile_ports d g s b
string tile ring
<< end >>
