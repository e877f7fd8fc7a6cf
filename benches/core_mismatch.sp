Mirror copy ratios of the generator core, each mirror fed 10 uA into its reference and its bias diode

* supplies
Vdd vdd 0 {vdd}

* outputs held at 0.9 V
Vsnk isnk 0 0.9
Vsrc isrc 0 0.9

* n side
Irefn vdd vbn 10u
Ibiasn vdd vcn 10u
XMN1 n1 vbn 0 0 dev_n_unit
XMN1C vbn vcn n1 0 dev_n_cascode
XMNB vcn vcn 0 0 dev_n_quarter
XMNO no vbn 0 0 dev_n_unit
XMNOC isnk vcn no 0 dev_n_cascode

* p side
Irefp vbp 0 10u
Ibiasp vcp 0 10u
XMP3 p3 vbp vdd vdd dev_p_unit
XMP3C vbp vcp p3 vdd dev_p_cascode
XMPB vcp vcp vdd vdd dev_p_quarter
XMPO po vbp vdd vdd dev_p_unit
XMPOC isrc vcp po vdd dev_p_cascode

.control
set num_threads=1
op
let sink_ratio_pct = 100 * abs(i(vsnk)) / 10u
let source_ratio_pct = 100 * abs(i(vsrc)) / 10u
echo "sink_ratio_pct = $&sink_ratio_pct"
echo "source_ratio_pct = $&source_ratio_pct"
.endc
.end
