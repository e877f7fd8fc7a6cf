High-swing bias generator: output resistance of both outputs at 0.9 V

* supplies
Vdd vdd 0 {vdd}

* device under test, outputs held at 0.9 V
Xdut vdd 0 isnk isrc biasgen
Vsnk isnk 0 dc 0.9 ac 0
Vsrc isrc 0 dc 0.9 ac 0

* started state
* The multiplier also has a solution with no current, so the labelled inner nets
* start near their running values.
.nodeset v(xdut.rs)=0.06 v(xdut.vbn)=0.63 v(xdut.vcn)=0.74 v(xdut.st)=0
.nodeset v(xdut.vbp)={vdd-1.14} v(xdut.vcp)={vdd-1.29}

.control
set num_threads=1
op

* operating point guard
* Only a false or dead solution voids the run. A current that is merely off
* nominal is printed and left to the rows.
if vecmin(v(xdut.rs)) < 0 or vecmax(v(xdut.rs)) > 0.3
  echo "guard: RS outside 0 to 0.3 V, a false solution"
  quit 1
end
if vecmin(v(xdut.vbn)) < 0 or vecmin(v(xdut.vcn)) < 0 or vecmin(v(xdut.vbp)) < 0 or vecmin(v(xdut.vcp)) < 0
  echo "guard: a bias node below VSS, a false solution"
  quit 1
end
if vecmax(v(xdut.vbn) - v(vdd)) > 0 or vecmax(v(xdut.vcn) - v(vdd)) > 0 or vecmax(v(xdut.vbp) - v(vdd)) > 0 or vecmax(v(xdut.vcp) - v(vdd)) > 0
  echo "guard: a bias node above VDD, a false solution"
  quit 1
end
if vecmin(abs(i(vsnk))) < 0.1u or vecmin(abs(i(vsrc))) < 0.1u
  echo "guard: an output under 1 % of nominal, the generator is off"
  quit 1
end

* delivered currents
let isnk_ua = abs(i(vsnk)) * 1e6
let isrc_ua = abs(i(vsrc)) * 1e6
echo "isnk_ua = $&isnk_ua"
echo "isrc_ua = $&isrc_ua"

* small-signal slope at 1 Hz
alter vsnk acmag=1
ac lin 1 1 1
let sink_mohm = 1e-6 / abs(i(vsnk))
echo "sink_mohm = $&sink_mohm"
alter vsnk acmag=0
alter vsrc acmag=1
ac lin 1 1 1
let source_mohm = 1e-6 / abs(i(vsrc))
echo "source_mohm = $&source_mohm"
.endc
.end
