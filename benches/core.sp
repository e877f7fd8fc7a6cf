Generator core: the BMR, its cascode biases and both outputs from the device cells

* supplies
Vdd vdd 0 {vdd}

* outputs held at 0.9 V
Vsnk isnk 0 dc 0.9 ac 0
Vsrc isrc 0 dc 0.9 ac 0

* BMR n side
XMN1 n1 vbn 0 0 dev_n_unit
XMN1C vbn vcn n1 0 dev_n_cascode
XMN2_1 n2_1 vbn rs 0 dev_n_unit
XMN2_2 n2_2 vbn rs 0 dev_n_unit
XMN2_3 n2_3 vbn rs 0 dev_n_unit
XMN2_4 n2_4 vbn rs 0 dev_n_unit
XMN2C_1 vbp vcn n2_1 0 dev_n_cascode
XMN2C_2 vbp vcn n2_2 0 dev_n_cascode
XMN2C_3 vbp vcn n2_3 0 dev_n_cascode
XMN2C_4 vbp vcn n2_4 0 dev_n_cascode
XR rs 0 0 dev_r

* BMR p side
XMP3 p3 vbp vdd vdd dev_p_unit
XMP3C vbp vcp p3 vdd dev_p_cascode
XMP4 p4 vbp vdd vdd dev_p_unit
XMP4C vbn vcp p4 vdd dev_p_cascode

* cascode biases
XMNB vcn vcn 0 0 dev_n_quarter
XMP5 vcn vbp vdd vdd dev_p_unit
XMPB vcp vcp vdd vdd dev_p_quarter
XMN5 vcp vbn 0 0 dev_n_unit

* outputs
XMNO no vbn 0 0 dev_n_unit
XMNOC isnk vcn no 0 dev_n_cascode
XMPO po vbp vdd vdd dev_p_unit
XMPOC isrc vcp po vdd dev_p_cascode

* started state
* The BMR also has a solution with no current at all, so every inner node is set
* near its running value to keep the first operating point off it.
.nodeset v(rs)=0.06 v(xr.mid)=0.03 v(vbn)=0.63 v(vcn)=0.74
.nodeset v(vbp)={vdd-1.14} v(vcp)={vdd-1.29}
.nodeset v(n1)=0.1 v(n2_1)=0.16 v(n2_2)=0.16 v(n2_3)=0.16 v(n2_4)=0.16 v(no)=0.1
.nodeset v(p3)={vdd-0.1} v(p4)={vdd-0.1} v(po)={vdd-0.1}

.control
set num_threads=1
let supply = @vdd[dc]

* operating point at the corner's supply
op
let isnk = abs(i(vsnk))
let isrc = abs(i(vsrc))
if isnk < 0.1u or isrc < 0.1u or v(rs) < 0 or v(rs) > 0.3
  echo "core: no current or false operating point, rs = $&v(rs) V, isnk = $&isnk A"
  quit 1
end

let isnk_ua = isnk * 1e6
let isrc_ua = isrc * 1e6
let vbn = v(vbn)
let vcn = v(vcn)
let vbp = v(vbp)
let vcp = v(vcp)
let rs = v(rs)
echo "isnk_ua = $&isnk_ua"
echo "isrc_ua = $&isrc_ua"
echo "vbn = $&vbn"
echo "vcn = $&vcn"
echo "vbp = $&vbp"
echo "vcp = $&vcp"
echo "rs = $&rs"

* mirror devices, V_DS magnitude and vdsat
let mn1_vds = v(n1)
let mn1_vdsat = @m.xmn1.xm.msky130_fd_pr__nfet_01v8[vdsat]
let mn2_vds = v(n2_1) - v(rs)
let mn2_vdsat = @m.xmn2_1.xm.msky130_fd_pr__nfet_01v8[vdsat]
let mno_vds = v(no)
let mno_vdsat = @m.xmno.xm.msky130_fd_pr__nfet_01v8[vdsat]
let mp3_vds = v(vdd) - v(p3)
let mp3_vdsat = abs(@m.xmp3.xm.msky130_fd_pr__pfet_01v8[vdsat])
let mpo_vds = v(vdd) - v(po)
let mpo_vdsat = abs(@m.xmpo.xm.msky130_fd_pr__pfet_01v8[vdsat])
echo "mn1_vds = $&mn1_vds"
echo "mn1_vdsat = $&mn1_vdsat"
echo "mn2_vds = $&mn2_vds"
echo "mn2_vdsat = $&mn2_vdsat"
echo "mno_vds = $&mno_vds"
echo "mno_vdsat = $&mno_vdsat"
echo "mp3_vds = $&mp3_vds"
echo "mp3_vdsat = $&mp3_vdsat"
echo "mpo_vds = $&mpo_vds"
echo "mpo_vdsat = $&mpo_vdsat"

* output cascodes' conductance at their own V_DS
let mnoc_gds = @m.xmnoc.xm.msky130_fd_pr__nfet_01v8[gds]
let mpoc_gds = @m.xmpoc.xm.msky130_fd_pr__pfet_01v8[gds]
echo "mnoc_gds = $&mnoc_gds"
echo "mpoc_gds = $&mpoc_gds"

* headroom at 1.62 V
alter vdd dc=1.62
op
let isnk = abs(i(vsnk))
let isrc = abs(i(vsrc))
if isnk < 0.1u or isrc < 0.1u or v(rs) < 0 or v(rs) > 0.3
  echo "core: no current or false operating point at 1.62 V, rs = $&v(rs) V, isnk = $&isnk A"
  quit 1
end

let mn2c_margin_1v62 = v(vbp) - v(n2_1) - @m.xmn2c_1.xm.msky130_fd_pr__nfet_01v8[vdsat]
let mp4c_margin_1v62 = v(p4) - v(vbn) - abs(@m.xmp4c.xm.msky130_fd_pr__pfet_01v8[vdsat])
let mp5_margin_1v62 = v(vdd) - v(vcn) - abs(@m.xmp5.xm.msky130_fd_pr__pfet_01v8[vdsat])
let mn5_margin_1v62 = v(vcp) - @m.xmn5.xm.msky130_fd_pr__nfet_01v8[vdsat]
let isnk_1v62_ua = isnk * 1e6
echo "mn2c_margin_1v62 = $&mn2c_margin_1v62"
echo "mp4c_margin_1v62 = $&mp4c_margin_1v62"
echo "mp5_margin_1v62 = $&mp5_margin_1v62"
echo "mn5_margin_1v62 = $&mn5_margin_1v62"
echo "isnk_1v62_ua = $&isnk_1v62_ua"

* output resistance at 0.9 V
alter vdd dc=$&supply
op
let isnk = abs(i(vsnk))
let isrc = abs(i(vsrc))
if isnk < 0.1u or isrc < 0.1u or v(rs) < 0 or v(rs) > 0.3
  echo "core: no current or false operating point, rs = $&v(rs) V, isnk = $&isnk A"
  quit 1
end

alter vsnk acmag=1
ac lin 1 1 1
let rout_sink_mohm = 1e-6 / abs(i(vsnk))
echo "rout_sink_mohm = $&rout_sink_mohm"

alter vsnk acmag=0
alter vsrc acmag=1
ac lin 1 1 1
let rout_source_mohm = 1e-6 / abs(i(vsrc))
echo "rout_source_mohm = $&rout_source_mohm"

* compliance knees
* Only the saved vectors are kept from here on, so the sweeps come last.
alter vsrc acmag=0
save v(isnk) v(no) v(isrc) v(po) v(rs) i(vsnk) i(vsrc)
save @m.xmnoc.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xmpoc.xm.msky130_fd_pr__pfet_01v8[vdsat]

dc vsnk 0.9 0 -0.005
if vecmin(v(rs)) < 0 or vecmax(v(rs)) > 0.3
  echo "core: false solution in the sink sweep"
  quit 1
end
let margin = v(isnk) - v(no) - @m.xmnoc.xm.msky130_fd_pr__nfet_01v8[vdsat]
meas dc knee_sink_v find v(isnk) when margin=0

dc vsrc 0.9 $&supply 0.005
if vecmin(v(rs)) < 0 or vecmax(v(rs)) > 0.3
  echo "core: false solution in the source sweep"
  quit 1
end
let margin = v(po) - v(isrc) - abs(@m.xmpoc.xm.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = $&supply - v(isrc)
meas dc knee_source_v find headroom when margin=0
.endc
.end
