magic
tech sky130A
timestamp 0
<< nmos >>
rect 10 10 25 60
<< properties >>
string tile pair
<< end >>
