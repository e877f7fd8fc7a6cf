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

# Keep-outs between cells placed side by side. Each layer class is a set of Magic's
# layer names in a .mag, a contact in every class of the layers it joins. The classes
# nimp and pimp (the implants that Magic's GDS grows around diffusion and resistors),
# npc, rpm, the wide metals and m3plate are derived from these in keepout.tcl.
namespace eval swing {
    variable keepout_classes
    array set keepout_classes {
        dnwell  {dnwell}
        nwell   {nwell}
        ndiff   {ndiff ndiffc nmos scnmos nmoslvt npd npass}
        pdiff   {pdiff pdiffc pmos scpmos scpmoshvt pmoshvt pmoslvt ppu}
        ptap    {psubdiff psubdiffcont}
        ntap    {nsubdiff nsubdiffcont}
        poly    {poly polycont xpolycontact ppolyres xpolyres npolyres
                 nmos scnmos nmoslvt npd npass pmos scpmos scpmoshvt pmoshvt pmoslvt ppu}
        fieldpoly {poly polycont xpolycontact ppolyres xpolyres npolyres}
        polyres {xpolycontact ppolyres xpolyres npolyres}
        licon   {ndiffc pdiffc psubdiffcont nsubdiffcont polycont xpolycontact}
        pc      {polycont}
        li      {locali corelocali rlocali viali ndiffc pdiffc psubdiffcont nsubdiffcont polycont xpolycontact}
        mcon    {viali}
        m1      {metal1 rmetal1 viali via1}
        via1    {via1}
        m2      {metal2 rmetal2 via1 via2}
        via2    {via2}
        m3      {metal3 rmetal3 via2 via3}
        via3    {via3 mimcapcontact}
        m4      {metal4 rmetal4 via3 mimcapcontact}
        capm    {mimcap mimcapcontact}
    }

    # What Magic's GDS output grows around the drawn layers, in um, from the kit's
    # Magic technology file: an n or p implant around diffusion and taps (nsd.5a and
    # psd.5a) and around a poly resistor, nitride poly cut around a poly contact and
    # around a poly resistor. rpm grows by rpm.3, and to rpm.1a wide at least.
    variable keepout_grow
    array set keepout_grow {
        implant      0.125
        implant_res  0.11
        npc          0.1
        npc_res      0.095
    }

    # What the kit's GDS of an sc_hd cell draws that its Magic view lacks, read from the
    # kit's GDS of tapvpwrvgnd_1, inv_2 and decap_4: n and p implant across the cell's
    # width and up to 0.19 um past its bottom and top edges, and nitride poly cut
    # across its width from 0.925 to 1.475 um above its bottom edge. Each implant is
    # taken as reaching both edges, as the tap cell's nearly do.
    variable keepout_sc_hd {implant_past 0.19 npc_from 0.925 npc_to 1.475}

    # Spacing rules between the shapes of two cells placed side by side: the name in
    # the kit's rule manual, the spacing in um between Magic's shapes, and the two
    # classes (a list stands for their union). Every rule is read in both orders, and
    # the first one listed wins a tie. Magic draws via1, via2, via3 and the MiM
    # contact over their metal, so their spacing is the rule's less twice the
    # enclosure (via.2 less twice via.4a, and so on), as in Magic's full rules.
    # capm.11 is Magic's 1.34 um from a MiM to metal 3 that is not its plate
    # (capm.2b's 1.2 um plus capm.3), more than the manual's 0.5. A wide metal (m1w
    # to m4w) is one at least 3.005 um across both ways.
    variable keepout_rules {
        {dnwell.3   6.3   dnwell    dnwell}
        {nwell.7    4.5   nwell     dnwell}
        {nwell.2a   1.27  nwell     nwell}
        {difftap.9  0.34  ndiff     nwell}
        {difftap.11 0.13  ptap      nwell}
        {difftap.3  0.27  {ndiff pdiff ptap ntap} {ndiff pdiff ptap ntap}}
        {nsd.2      0.38  nimp      nimp}
        {psd.2      0.38  pimp      pimp}
        {poly.2     0.21  poly      poly}
        {poly.4     0.075 fieldpoly {ndiff pdiff}}
        {poly.5     0.055 fieldpoly {ptap ntap}}
        {poly.9     0.48  polyres   {ndiff pdiff ptap ntap poly}}
        {licon.2    0.17  licon     licon}
        {licon.14   0.19  pc        {ndiff pdiff ptap ntap}}
        {npc.2      0.27  npc       npc}
        {rpm.2      0.84  rpm       rpm}
        {li.3       0.17  li        li}
        {ct.2       0.19  mcon      mcon}
        {m1.2       0.14  m1        m1}
        {m1.3ab     0.28  m1w       m1}
        {via.2      0.06  via1      via1}
        {m2.2       0.14  m2        m2}
        {m2.3ab     0.28  m2w       m2}
        {via2.2     0.12  via2      via2}
        {m3.2       0.3   m3        m3}
        {m3.3cd     0.4   m3w       m3}
        {via3.2     0.08  via3      via3}
        {m4.2       0.3   m4        m4}
        {m4.5ab     0.4   m4w       m4}
        {capm.2a    0.84  capm      capm}
        {capm.11    1.34  capm      m3}
        {capm.2b    1.2   m3plate   m3}
        {capm.5     0.08  capm      via3}
        {capm.8     0.1   capm      via2}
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
