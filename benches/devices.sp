Device characterization: the generator's nfet and pfet geometries as diodes at eight currents and three source biases, and its R

* supplies
Vdd vdd 0 {vdd}

* sources held 100 mV and 400 mV off the body
Vn100 n100 0 0.1
Vn400 n400 0 0.4
Vp100 p100 vdd -0.1
Vp400 p400 vdd -0.4

* one geometry at one current, as a diode with its source on the body and at each
* source bias; vgsN carries the magnitude of V_GS
.subckt point_n_unit vdd n100 n400 cur=10u
I0 vdd d0 {cur}
X0 d0 d0 0 0 dev_n_unit
E0 vgs0 0 d0 0 1
I100 vdd d100 {cur}
X100 d100 d100 n100 0 dev_n_unit
E100 vgs100 0 d100 n100 1
I400 vdd d400 {cur}
X400 d400 d400 n400 0 dev_n_unit
E400 vgs400 0 d400 n400 1
.ends point_n_unit

.subckt point_n_quarter vdd n100 n400 cur=10u
I0 vdd d0 {cur}
X0 d0 d0 0 0 dev_n_quarter
E0 vgs0 0 d0 0 1
I100 vdd d100 {cur}
X100 d100 d100 n100 0 dev_n_quarter
E100 vgs100 0 d100 n100 1
I400 vdd d400 {cur}
X400 d400 d400 n400 0 dev_n_quarter
E400 vgs400 0 d400 n400 1
.ends point_n_quarter

.subckt point_n_cascode vdd n100 n400 cur=10u
I0 vdd d0 {cur}
X0 d0 d0 0 0 dev_n_cascode
E0 vgs0 0 d0 0 1
I100 vdd d100 {cur}
X100 d100 d100 n100 0 dev_n_cascode
E100 vgs100 0 d100 n100 1
I400 vdd d400 {cur}
X400 d400 d400 n400 0 dev_n_cascode
E400 vgs400 0 d400 n400 1
.ends point_n_cascode

.subckt point_p_unit vdd p100 p400 cur=10u
I0 d0 0 {cur}
X0 d0 d0 vdd vdd dev_p_unit
E0 vgs0 0 vdd d0 1
I100 d100 0 {cur}
X100 d100 d100 p100 vdd dev_p_unit
E100 vgs100 0 p100 d100 1
I400 d400 0 {cur}
X400 d400 d400 p400 vdd dev_p_unit
E400 vgs400 0 p400 d400 1
.ends point_p_unit

.subckt point_p_quarter vdd p100 p400 cur=10u
I0 d0 0 {cur}
X0 d0 d0 vdd vdd dev_p_quarter
E0 vgs0 0 vdd d0 1
I100 d100 0 {cur}
X100 d100 d100 p100 vdd dev_p_quarter
E100 vgs100 0 p100 d100 1
I400 d400 0 {cur}
X400 d400 d400 p400 vdd dev_p_quarter
E400 vgs400 0 p400 d400 1
.ends point_p_quarter

.subckt point_p_cascode vdd p100 p400 cur=10u
I0 d0 0 {cur}
X0 d0 d0 vdd vdd dev_p_cascode
E0 vgs0 0 vdd d0 1
I100 d100 0 {cur}
X100 d100 d100 p100 vdd dev_p_cascode
E100 vgs100 0 p100 d100 1
I400 d400 0 {cur}
X400 d400 d400 p400 vdd dev_p_cascode
E400 vgs400 0 p400 d400 1
.ends point_p_cascode

* devices under test, named by type, geometry and current in uA (1p5 is 1.5 uA)
Xnunit1 vdd n100 n400 point_n_unit cur=1u
Xnunit1p5 vdd n100 n400 point_n_unit cur=1.5u
Xnunit2p5 vdd n100 n400 point_n_unit cur=2.5u
Xnunit4 vdd n100 n400 point_n_unit cur=4u
Xnunit6 vdd n100 n400 point_n_unit cur=6u
Xnunit10 vdd n100 n400 point_n_unit cur=10u
Xnunit16 vdd n100 n400 point_n_unit cur=16u
Xnunit20 vdd n100 n400 point_n_unit cur=20u
Xnquarter1 vdd n100 n400 point_n_quarter cur=1u
Xnquarter1p5 vdd n100 n400 point_n_quarter cur=1.5u
Xnquarter2p5 vdd n100 n400 point_n_quarter cur=2.5u
Xnquarter4 vdd n100 n400 point_n_quarter cur=4u
Xnquarter6 vdd n100 n400 point_n_quarter cur=6u
Xnquarter10 vdd n100 n400 point_n_quarter cur=10u
Xnquarter16 vdd n100 n400 point_n_quarter cur=16u
Xnquarter20 vdd n100 n400 point_n_quarter cur=20u
Xncascode1 vdd n100 n400 point_n_cascode cur=1u
Xncascode1p5 vdd n100 n400 point_n_cascode cur=1.5u
Xncascode2p5 vdd n100 n400 point_n_cascode cur=2.5u
Xncascode4 vdd n100 n400 point_n_cascode cur=4u
Xncascode6 vdd n100 n400 point_n_cascode cur=6u
Xncascode10 vdd n100 n400 point_n_cascode cur=10u
Xncascode16 vdd n100 n400 point_n_cascode cur=16u
Xncascode20 vdd n100 n400 point_n_cascode cur=20u

Xpunit1 vdd p100 p400 point_p_unit cur=1u
Xpunit1p5 vdd p100 p400 point_p_unit cur=1.5u
Xpunit2p5 vdd p100 p400 point_p_unit cur=2.5u
Xpunit4 vdd p100 p400 point_p_unit cur=4u
Xpunit6 vdd p100 p400 point_p_unit cur=6u
Xpunit10 vdd p100 p400 point_p_unit cur=10u
Xpunit16 vdd p100 p400 point_p_unit cur=16u
Xpunit20 vdd p100 p400 point_p_unit cur=20u
Xpquarter1 vdd p100 p400 point_p_quarter cur=1u
Xpquarter1p5 vdd p100 p400 point_p_quarter cur=1.5u
Xpquarter2p5 vdd p100 p400 point_p_quarter cur=2.5u
Xpquarter4 vdd p100 p400 point_p_quarter cur=4u
Xpquarter6 vdd p100 p400 point_p_quarter cur=6u
Xpquarter10 vdd p100 p400 point_p_quarter cur=10u
Xpquarter16 vdd p100 p400 point_p_quarter cur=16u
Xpquarter20 vdd p100 p400 point_p_quarter cur=20u
Xpcascode1 vdd p100 p400 point_p_cascode cur=1u
Xpcascode1p5 vdd p100 p400 point_p_cascode cur=1.5u
Xpcascode2p5 vdd p100 p400 point_p_cascode cur=2.5u
Xpcascode4 vdd p100 p400 point_p_cascode cur=4u
Xpcascode6 vdd p100 p400 point_p_cascode cur=6u
Xpcascode10 vdd p100 p400 point_p_cascode cur=10u
Xpcascode16 vdd p100 p400 point_p_cascode cur=16u
Xpcascode20 vdd p100 p400 point_p_cascode cur=20u

* R at 10 uA
Ir vdd r 10u
XR r 0 0 dev_r

.control
op

* every point as TYPE_GEOMETRY_CURRENT_sbBIAS_FIGURE, BIAS in mV, voltages as
* magnitudes
foreach type n p
  foreach geometry unit quarter cascode
    foreach current 1 1p5 2p5 4 6 10 16 20
      foreach bias 0 100 400
        let vgs = v(x{$type}{$geometry}{$current}.vgs{$bias})
        let vth = abs(@m.x{$type}{$geometry}{$current}.x{$bias}.xm.msky130_fd_pr__{$type}fet_01v8[vth])
        let vdsat = abs(@m.x{$type}{$geometry}{$current}.x{$bias}.xm.msky130_fd_pr__{$type}fet_01v8[vdsat])
        let gm = @m.x{$type}{$geometry}{$current}.x{$bias}.xm.msky130_fd_pr__{$type}fet_01v8[gm]
        let gds = @m.x{$type}{$geometry}{$current}.x{$bias}.xm.msky130_fd_pr__{$type}fet_01v8[gds]
        let gmbs = @m.x{$type}{$geometry}{$current}.x{$bias}.xm.msky130_fd_pr__{$type}fet_01v8[gmbs]
        let id = abs(@m.x{$type}{$geometry}{$current}.x{$bias}.xm.msky130_fd_pr__{$type}fet_01v8[id])
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_vgs = $&vgs"
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_vth = $&vth"
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_vdsat = $&vdsat"
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_gm = $&gm"
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_gds = $&gds"
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_gmbs = $&gmbs"
        echo "{$type}_{$geometry}_{$current}_sb{$bias}_id = $&id"
      end
    end
  end
end

let r = v(r) / 10u
echo "r_ohm = $&r"
.endc
.end
