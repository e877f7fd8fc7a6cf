magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 700 500
use kp_tap  t1
timestamp 0
transform -1 0 600 0 1 0
box 0 0 600 400
<< properties >>
string FIXED_BBOX 0 0 600 400
<< end >>
