* Device geometries of the high-swing bias generator, one subcircuit each
*
* The characterization bench (benches/devices.sp) and the hand analysis
* (swing/analysis.tcl) read the sizes from here. A unit is one instance with all of
* its fingers in nf, because the kit draws one mismatch sample an instance. A quarter
* is the unit's finger at a quarter of the fingers, and a cascode has twice the
* unit's W/L.

* nfet unit, quarter and cascode
.subckt dev_n_unit d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8
.ends dev_n_unit

.subckt dev_n_quarter d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2
.ends dev_n_quarter

.subckt dev_n_cascode d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16
.ends dev_n_cascode

* pfet unit, quarter and cascode
.subckt dev_p_unit d g s b
XM d g s b sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16
.ends dev_p_unit

.subckt dev_p_quarter d g s b
XM d g s b sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4
.ends dev_p_quarter

.subckt dev_p_cascode d g s b
XM d g s b sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32
.ends dev_p_cascode

* R of the beta multiplier, two res_xhigh_po segments in series
.subckt dev_r r0 r1 b
XR1 r0 mid b sky130_fd_pr__res_xhigh_po_1p41 l=2.0
XR2 mid r1 b sky130_fd_pr__res_xhigh_po_1p41 l=2.0
.ends dev_r
