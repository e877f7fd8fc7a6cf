magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -100 -100 200 200
use kp_child  c1
timestamp 0
transform 1 0 1OO 0 -1 50
box 0 0 50 50
<< properties >>
string FIXED_BBOX 0 -50 100 50
<< end >>
