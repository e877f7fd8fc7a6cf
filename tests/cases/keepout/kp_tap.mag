magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 40 40 200 360
<< psubdiff >>
rect 540 40 575 360
<< metal1 >>
rect 0 200 80 280
<< labels >>
rlabel metal1 s 0 200 80 280 0 VSS
<< properties >>
string FIXED_BBOX 0 0 600 400
<< end >>
