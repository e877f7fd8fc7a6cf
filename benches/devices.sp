Device characterization: the generator's nfet and pfet geometries at nine currents, as diodes at three source biases and as copies at low drain voltages, and its R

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

* a unit's copy at low drain voltages, its gate on a diode at one current
.subckt drain_n vdd cur=10u
I0 vdd g {cur}
X0 g g 0 0 dev_n_unit
V50 d50 0 0.05
X50 d50 g 0 0 dev_n_unit
V75 d75 0 0.075
X75 d75 g 0 0 dev_n_unit
V100 d100 0 0.1
X100 d100 g 0 0 dev_n_unit
V125 d125 0 0.125
X125 d125 g 0 0 dev_n_unit
V150 d150 0 0.15
X150 d150 g 0 0 dev_n_unit
V175 d175 0 0.175
X175 d175 g 0 0 dev_n_unit
V200 d200 0 0.2
X200 d200 g 0 0 dev_n_unit
V250 d250 0 0.25
X250 d250 g 0 0 dev_n_unit
V300 d300 0 0.3
X300 d300 g 0 0 dev_n_unit
.ends drain_n

.subckt drain_p vdd cur=10u
I0 g 0 {cur}
X0 g g vdd vdd dev_p_unit
V50 vdd d50 0.05
X50 d50 g vdd vdd dev_p_unit
V75 vdd d75 0.075
X75 d75 g vdd vdd dev_p_unit
V100 vdd d100 0.1
X100 d100 g vdd vdd dev_p_unit
V125 vdd d125 0.125
X125 d125 g vdd vdd dev_p_unit
V150 vdd d150 0.15
X150 d150 g vdd vdd dev_p_unit
V175 vdd d175 0.175
X175 d175 g vdd vdd dev_p_unit
V200 vdd d200 0.2
X200 d200 g vdd vdd dev_p_unit
V250 vdd d250 0.25
X250 d250 g vdd vdd dev_p_unit
V300 vdd d300 0.3
X300 d300 g vdd vdd dev_p_unit
.ends drain_p

* devices under test, named by type, geometry and current in uA (1p5 is 1.5 uA)
Xnunit1 vdd n100 n400 point_n_unit cur=1u
Xnunit1p5 vdd n100 n400 point_n_unit cur=1.5u
Xnunit2p5 vdd n100 n400 point_n_unit cur=2.5u
Xnunit4 vdd n100 n400 point_n_unit cur=4u
Xnunit6 vdd n100 n400 point_n_unit cur=6u
Xnunit10 vdd n100 n400 point_n_unit cur=10u
Xnunit16 vdd n100 n400 point_n_unit cur=16u
Xnunit20 vdd n100 n400 point_n_unit cur=20u
Xnunit25 vdd n100 n400 point_n_unit cur=25u
Xnquarter1 vdd n100 n400 point_n_quarter cur=1u
Xnquarter1p5 vdd n100 n400 point_n_quarter cur=1.5u
Xnquarter2p5 vdd n100 n400 point_n_quarter cur=2.5u
Xnquarter4 vdd n100 n400 point_n_quarter cur=4u
Xnquarter6 vdd n100 n400 point_n_quarter cur=6u
Xnquarter10 vdd n100 n400 point_n_quarter cur=10u
Xnquarter16 vdd n100 n400 point_n_quarter cur=16u
Xnquarter20 vdd n100 n400 point_n_quarter cur=20u
Xnquarter25 vdd n100 n400 point_n_quarter cur=25u
Xncascode1 vdd n100 n400 point_n_cascode cur=1u
Xncascode1p5 vdd n100 n400 point_n_cascode cur=1.5u
Xncascode2p5 vdd n100 n400 point_n_cascode cur=2.5u
Xncascode4 vdd n100 n400 point_n_cascode cur=4u
Xncascode6 vdd n100 n400 point_n_cascode cur=6u
Xncascode10 vdd n100 n400 point_n_cascode cur=10u
Xncascode16 vdd n100 n400 point_n_cascode cur=16u
Xncascode20 vdd n100 n400 point_n_cascode cur=20u
Xncascode25 vdd n100 n400 point_n_cascode cur=25u

Xpunit1 vdd p100 p400 point_p_unit cur=1u
Xpunit1p5 vdd p100 p400 point_p_unit cur=1.5u
Xpunit2p5 vdd p100 p400 point_p_unit cur=2.5u
Xpunit4 vdd p100 p400 point_p_unit cur=4u
Xpunit6 vdd p100 p400 point_p_unit cur=6u
Xpunit10 vdd p100 p400 point_p_unit cur=10u
Xpunit16 vdd p100 p400 point_p_unit cur=16u
Xpunit20 vdd p100 p400 point_p_unit cur=20u
Xpunit25 vdd p100 p400 point_p_unit cur=25u
Xpquarter1 vdd p100 p400 point_p_quarter cur=1u
Xpquarter1p5 vdd p100 p400 point_p_quarter cur=1.5u
Xpquarter2p5 vdd p100 p400 point_p_quarter cur=2.5u
Xpquarter4 vdd p100 p400 point_p_quarter cur=4u
Xpquarter6 vdd p100 p400 point_p_quarter cur=6u
Xpquarter10 vdd p100 p400 point_p_quarter cur=10u
Xpquarter16 vdd p100 p400 point_p_quarter cur=16u
Xpquarter20 vdd p100 p400 point_p_quarter cur=20u
Xpquarter25 vdd p100 p400 point_p_quarter cur=25u
Xpcascode1 vdd p100 p400 point_p_cascode cur=1u
Xpcascode1p5 vdd p100 p400 point_p_cascode cur=1.5u
Xpcascode2p5 vdd p100 p400 point_p_cascode cur=2.5u
Xpcascode4 vdd p100 p400 point_p_cascode cur=4u
Xpcascode6 vdd p100 p400 point_p_cascode cur=6u
Xpcascode10 vdd p100 p400 point_p_cascode cur=10u
Xpcascode16 vdd p100 p400 point_p_cascode cur=16u
Xpcascode20 vdd p100 p400 point_p_cascode cur=20u
Xpcascode25 vdd p100 p400 point_p_cascode cur=25u

Xndrain1 vdd drain_n cur=1u
Xndrain1p5 vdd drain_n cur=1.5u
Xndrain2p5 vdd drain_n cur=2.5u
Xndrain4 vdd drain_n cur=4u
Xndrain6 vdd drain_n cur=6u
Xndrain10 vdd drain_n cur=10u
Xndrain16 vdd drain_n cur=16u
Xndrain20 vdd drain_n cur=20u
Xndrain25 vdd drain_n cur=25u

Xpdrain1 vdd drain_p cur=1u
Xpdrain1p5 vdd drain_p cur=1.5u
Xpdrain2p5 vdd drain_p cur=2.5u
Xpdrain4 vdd drain_p cur=4u
Xpdrain6 vdd drain_p cur=6u
Xpdrain10 vdd drain_p cur=10u
Xpdrain16 vdd drain_p cur=16u
Xpdrain20 vdd drain_p cur=20u
Xpdrain25 vdd drain_p cur=25u
* R at 10 uA
Ir vdd r 10u
XR r 0 0 dev_r

.control
set num_threads=1
op

* every point as TYPE_GEOMETRY_CURRENT_sbBIAS_FIGURE, BIAS in mV, voltages as
* magnitudes
foreach type n p
  foreach geometry unit quarter cascode
    foreach current 1 1p5 2p5 4 6 10 16 20 25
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

* the unit's copies as TYPE_unit_CURRENT_vdsDRAIN_FIGURE, DRAIN in mV
foreach type n p
  foreach current 1 1p5 2p5 4 6 10 16 20 25
    foreach drain 50 75 100 125 150 175 200 250 300
      let gds = @m.x{$type}drain{$current}.x{$drain}.xm.msky130_fd_pr__{$type}fet_01v8[gds]
      let id = abs(@m.x{$type}drain{$current}.x{$drain}.xm.msky130_fd_pr__{$type}fet_01v8[id])
      echo "{$type}_unit_{$current}_vds{$drain}_gds = $&gds"
      echo "{$type}_unit_{$current}_vds{$drain}_id = $&id"
    end
  end
end

let r = v(r) / 10u
echo "r_ohm = $&r"
.endc
.end
