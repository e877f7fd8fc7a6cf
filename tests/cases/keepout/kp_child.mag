magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 20 40 60 80
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
