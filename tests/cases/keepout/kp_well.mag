magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 300 180
<< metal1 >>
rect 360 40 380 160
<< labels >>
rlabel metal1 s 360 40 380 160 0 VDD
<< properties >>
string FIXED_BBOX 0 0 400 200
<< end >>
