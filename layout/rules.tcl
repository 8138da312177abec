namespace eval logrex::rules {
    namespace export value units

    # SkyWater SKY130 design rules, in um
    variable table [dict create \
        poly.1a   0.15 \
        poly.2    0.21 \
        poly.4    0.075 \
        poly.5    0.055 \
        poly.7    0.25 \
        poly.8    0.13 \
        poly.9    0.48 \
        difftap.1 0.15 \
        difftap.2 0.42 \
        difftap.3 0.27 \
        difftap.8 0.18 \
        difftap.9 0.34 \
        difftap.10 0.18 \
        difftap.11 0.13 \
        nwell.1   0.84 \
        nwell.2a  1.27 \
        licon.1   0.17 \
        licon.2   0.17 \
        licon.5a  0.04 \
        licon.5c  0.06 \
        licon.7   0.12 \
        licon.8   0.05 \
        licon.8a  0.08 \
        licon.11  0.055 \
        licon.14  0.19 \
        licon.1b  0.19 \
        licon.1c  2.0 \
        licon.2c  0.51 \
        li.1      0.17 \
        li.3      0.17 \
        li.5      0.08 \
        ct.1      0.17 \
        ct.2      0.19 \
        m1.1      0.14 \
        m1.2      0.14 \
        m1.4      0.03 \
        m1.5      0.06 \
        via.1a    0.15 \
        via.4a    0.055 \
        via.5a    0.085 \
        m2.1      0.14 \
        m2.2      0.14 \
        m2.4      0.055 \
        m2.5      0.085 \
        via3.1    0.2 \
        via3.4    0.06 \
        m4.1      0.3 \
        m4.2      0.3 \
        m4.3      0.065 \
        m4.4a     0.24 \
        capm.1    1.0 \
        capm.2a   0.84 \
        capm.3    0.14 \
        capm.4    0.14 \
        capm.5    0.14 \
        nsd.5a    0.125 \
        psd.5a    0.125 \
        npc.5     0.1 \
    ]
}

proc logrex::rules::value {name} {
    variable table
    if {![dict exists $table $name]} {
        error "logrex: rules: unknown rule $name"
    }
    return [dict get $table $name]
}

# Rule value in grid units
proc logrex::rules::units {name} {
    return [logrex::paint::units [value $name] $name]
}
