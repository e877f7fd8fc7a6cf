* High-swing cascode bias generator: biasgen over mirror_n and mirror_p
*
* A constant-gm beta multiplier (K = 4) with wide-swing cascodes on both halves.
* The cascode gates VCN and VCP come from quarter-size diodes, so every mirror device
* runs at V_DS near V_ov, and the outputs copy the multiplier's own devices. Sizes
* follow blocks/biasgen/devices.spice. A unit is one instance with all of its fingers
* in nf, because the kit draws one mismatch sample an instance, and MN2 is four unit
* instances because the model bins end at W 100 um. Junctions are written from the
* finger geometry (0.29 um strips, drains on the inner strips), because the kit's
* wrappers take them as zero otherwise.

* NMOS half: the multiplier's n devices, the VCP feeder, the sink and their cascodes
.subckt mirror_n VBN VCN VBP VCP RS ISNK VSS
* reference, wide-swing diode
XMN1 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN1C VBN VCN N1 VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* K = 4 device over R
XMN2_1 N2_1 VBN RS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2_2 N2_2 VBN RS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2_3 N2_3 VBN RS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2_4 N2_4 VBN RS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2C_1 VBP VCN N2_1 VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMN2C_2 VBP VCN N2_2 VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMN2C_3 VBP VCN N2_3 VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMN2C_4 VBP VCN N2_4 VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* cascode bias: quarter diode, and the plain feeder of MPB
XMNB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN5 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* sink
XMNO NO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMNOC ISNK VCN NO VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends mirror_n

* PMOS half: the multiplier's p devices, the VCN feeder, the source and their cascodes
.subckt mirror_p VBP VCP VBN VCN ISRC VDD
* reference, wide-swing diode
XMP3 P3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMP3C VBP VCP P3 VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* mirror of the multiplier, into the n reference
XMP4 P4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMP4C VBN VCP P4 VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* cascode bias: quarter diode, and the plain feeder of MNB
XMPB VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP5 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* source
XMPO PO VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMPOC ISRC VCP PO VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
.ends mirror_p

.subckt biasgen VDD VSS ISNK ISRC
XN VBN VCN VBP VCP RS ISNK VSS mirror_n
XP VBP VCP VBN VCN ISRC VDD mirror_p

* R of the multiplier, two segments in series
XR1 RS RM VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.0
XR2 RM VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.0

* start-up: weak pull-up, sense, and the two injectors
XMS1 ST VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 VBP ST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 VCP ST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MOS decaps of the mirror gates, each to the rail its node follows
XDBN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
XDBP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
.ends biasgen
