magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 100 400 440
<< properties >>
string FIXED_BBOX 0 0 400 544
<< end >>
