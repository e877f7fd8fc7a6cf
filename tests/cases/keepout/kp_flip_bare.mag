magic
tech sky130A
timestamp 0
use kp_child  c1
timestamp 0
transform 1 0 100 0 -1 50
box 0 0 50 50
<< nwell >>
rect 0 0 10 10
<< properties >>
string FIXED_BBOX 0 -50 100 50
<< end >>
