# SKY130 drawing rules, in um, under the names of the kit's rule manual

namespace eval swing {
    variable rules
    array set rules {
        grid            0.005
        difftap.1       0.15
        difftap.3       0.27
        difftap.8       0.18
        difftap.10      0.18
        poly.1a         0.15
        poly.2          0.21
        poly.4          0.075
        poly.7          0.25
        poly.8          0.13
        licon.1         0.17
        licon.2         0.17
        licon.5a        0.04
        licon.5c        0.06
        licon.7         0.12
        licon.8         0.05
        licon.8a        0.08
        licon.11        0.055
        licon.14        0.19
        li.1            0.17
        li.3            0.17
        li.5            0.08
        ct.1            0.17
        ct.2            0.19
        m1.1            0.14
        m1.2            0.14
        m1.4            0.03
        m1.5            0.06
        via.1a          0.15
        via.4a          0.055
        via.5a          0.085
        m2.1            0.14
        m2.2            0.14
        m2.4            0.055
        m2.5            0.085
        nwell.1         0.84
        LU.2            15.0
        LU.3            15.0

        difftap.9       0.34
        difftap.11      0.13
        nwell.2a        1.27
        nwell.5         0.4
        nwell.6         1.03
        nwell.7         4.5
        dnwell.2        3.0
        dnwell.3        6.3

        poly.9          0.48
        licon.1b        0.19
        licon.1c        2.0
        m3.1            0.3
        m3.2            0.3
        m4.1            0.3
        m4.2            0.3
        capm.1          1.0
        capm.2a         0.84
        capm.3          0.14
        capm.4          0.14
        via3.4          0.06

        nsd.5a          0.125
        psd.5a          0.125
        rpm.1a          1.27
        rpm.3           0.2
    }

    # Device limits from the kit's model bins, with their drawn layers in Magic
    variable devices
    array set devices {
        n,model     sky130_fd_pr__nfet_01v8
        n,lmin      0.15
        n,wmin      0.42
        n,wmax      100.0
        n,diff      ndiff
        n,diffc     ndc
        n,tap       psd
        n,tapc      psc
        p,model     sky130_fd_pr__pfet_01v8
        p,lmin      0.35
        p,wmin      0.42
        p,wmax      100.0
        p,diff      pdiff
        p,diffc     pdc
        p,tap       nsd
        p,tapc      nsc
    }

    # Passive devices. The xhigh_po resistor comes in the kit's fixed widths, and the
    # kit's length runs 0.08 um into each contact head past the drawn body. Values for
    # the hand figures come from the kit's combined models, which the sign-off
    # simulates: a body of rsheet over its effective squares (l and w less dl and dw)
    # and two heads of head / (effective w + 1.41 um) Ohm each. A MiM unit is its
    # area times carea plus its perimeter times cperim. A metal 3 plate sees the
    # substrate through m3area and m3perim, the kit's Magic extraction values.
    variable passives
    array set passives {
        res,model   sky130_fd_pr__res_xhigh_po
        res,widths  {0.35 0.69 1.41 2.85 5.73}
        res,lmin    0.5
        res,lhead   0.08
        res,rsheet  2000.0
        res,dl      0.0592
        res,dw      0.056
        res,head    188.2
        cap,model   sky130_fd_pr__cap_mim_m3_1
        cap,min     2.0
        cap,max     30.0
        cap,carea   2.0
        cap,cperim  0.19
        cap,m3area  0.01237
        cap,m3perim 0.04099
    }
}

proc swing::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "swing: no rule named $name"
    }
    return $rules($name)
}

proc swing::device {type key} {
    variable devices
    if {![info exists devices($type,$key)]} {
        error "swing: no $key for device type $type"
    }
    return $devices($type,$key)
}

proc swing::passive {key} {
    variable passives
    if {![info exists passives($key)]} {
        error "swing: no passive device value $key"
    }
    return $passives($key)
}

# Geometry is planned in whole nanometres, so that nothing drifts off the grid
proc swing::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc swing::rulenm {name} {
    return [nm [rule $name]]
}
