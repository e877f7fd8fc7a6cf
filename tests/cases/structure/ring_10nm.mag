magic
tech sky130A
timestamp 1798199558
<< psubdiff >>
rect 2000 2000 6000 2050
rect 2000 2050 2050 3950
rect 5950 2050 6000 3950
rect 2000 3950 6000 4000
<< metal1 >>
rect 950 950 1050 1050
<< labels >>
rlabel psubdiff 2000 2000 6000 2050 0 VDD
port 1 nsew
rlabel metal1 950 950 1050 1050 0 VSS
port 2 nsew
<< end >>
