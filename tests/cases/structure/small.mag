magic
tech sky130A
magscale 1 2
timestamp 1798199558
<< checkpaint >>
rect -1280 -1290 1310 1320
<< nmos >>
rect 0 0 10 40
<< psubdiff >>
rect -20 -30 30 -20
rect -20 50 30 60
<< metal1 >>
rect -20 -30 30 -20
<< labels >>
rlabel metal1 -20 -30 30 -20 0 B
port 1 nsew
<< end >>
