# Rule numbers of IHP SG13G2 used by the fanloop generators, in um.
# Each is named after the kit's rule (SG13G2 layout rules); primitives name
# these, never bare numbers.  Values that add margin say so.

namespace eval fl {
    variable rule [dict create \
        grid        0.005 \
        Act.b       0.21 \
        Cnt.a       0.16 \
        Cnt.b       0.18 \
        Cnt.c       0.07 \
        Cnt.d       0.07 \
        Gat.a1      0.13 \
        M1.a        0.16 \
        M1.b        0.18 \
        M1.d        0.09 \
        M2.a        0.20 \
        M2.b        0.21 \
        M2.d        0.144 \
        M3.a        0.20 \
        M3.b        0.21 \
        V1.a        0.19 \
        V1.b        0.22 \
        V1.c1       0.05 \
        V2.a        0.19 \
        V2.b        0.22 \
        V2.c1       0.05 \
        NW.c        0.31 \
        NW.e        0.24 \
        LU.b        20.0 \
    ]
    # The kit's Magic generator draws a via box of at least 0.20 um and cuts
    # 0.19 um squares in it (ihp-sg13g2-via.tcl, via1_draw).
    dict set rule via_box 0.20
    # Drawing choices of fanloop (margins over the rules above).
    dict set rule wire      0.30 ;# Metal2/Metal3 bus width (> M2.a)
    dict set rule wire_sp   0.30 ;# Metal2/Metal3 bus spacing (> M2.b)
    dict set rule enc       0.05 ;# metal around every via box (>= V1.c1 all round)
    dict set rule tap_w     0.36 ;# guard ring diffusion width (Cnt.a + 2 Cnt.c + margin)
    dict set rule ring_gap  0.60 ;# clearance from ring to anything inside (> Act.b, M1.b)
    # MIM arrays (cap_array): the kit generator's TopMetal1 plate sits 0.2 um
    # inside the MIM; between units the plates keep TM1.b (1.64 um) with margin.
    dict set rule tm1_inset 0.20 ;# MIM edge to its TopMetal1 plate (kit generator)
    dict set rule mim_gap   1.80 ;# MIM to MIM between units (> MIM.b; plates 2.2 um > TM1.b)
    dict set rule mim_band  3.00 ;# Metal5 and TopMetal1 band outside the array for TopVia1
    dict set rule tv1_box   0.62 ;# Magic's via5 box (TopVia1 0.42 um cut inside)
    dict set rule tv1_pitch 1.50 ;# TopVia1 boxes along the band (> TV1.b)
    dict set rule tv2_box   1.90 ;# Magic's via6 box (TopVia2 0.9 um cut, 0.5 um each side)
    dict set rule tm2_strap 2.60 ;# TopMetal2 strap width (> TM2.a, 2.0 um)
}

proc fl::r {name} {
    variable rule
    if {![dict exists $rule $name]} { error "fl::r: no rule named $name" }
    return [dict get $rule $name]
}
