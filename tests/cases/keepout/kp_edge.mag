magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 140 40 174 160
<< properties >>
string FIXED_BBOX 0 0 200 200
<< end >>
