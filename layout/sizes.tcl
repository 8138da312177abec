namespace eval logrex::sizes {
    # Options of each primitive at sizes s, m and l
    variable cells [dict create \
        nfet_array [dict create \
            s {-w 0.42 -l 0.15 -fingers 2 -multiplier 1 -dummies 1} \
            m {-w 2 -l 0.3 -fingers 8 -multiplier 1 -dummies 1} \
            l {-w 4 -l 0.5 -fingers 16 -multiplier 2 -dummies 1}] \
        pfet_array [dict create \
            s {-w 0.42 -l 0.15 -fingers 2 -multiplier 1 -dummies 1} \
            m {-w 2 -l 0.3 -fingers 8 -multiplier 1 -dummies 1} \
            l {-w 4 -l 0.5 -fingers 16 -multiplier 2 -dummies 1}] \
        ptap_ring [dict create \
            s {-inner_width 2 -inner_height 2 -ring_width 0.41} \
            m {-inner_width 10 -inner_height 8 -ring_width 0.5} \
            l {-inner_width 40 -inner_height 30 -ring_width 0.82}] \
        nwell_ring [dict create \
            s {-inner_width 2 -inner_height 2 -ring_width 0.84} \
            m {-inner_width 10 -inner_height 8 -ring_width 1} \
            l {-inner_width 40 -inner_height 30 -ring_width 1.5}] \
        mirror [dict create \
            s {-polarity p -w 1 -l 0.5 -fingers 2 -ratio 2 -multiplier 1} \
            m {-polarity n -w 2 -l 1 -fingers 2 -ratio 4 -multiplier 1} \
            l {-polarity n -w 4 -l 1 -fingers 4 -ratio 5 -multiplier 1}] \
        pair_interdigitated [dict create \
            s {-polarity p -w 1 -l 0.15 -fingers 2 -multiplier 1 -pattern ABAB -dummies 1} \
            m {-polarity n -w 2 -l 0.5 -fingers 4 -multiplier 1 -pattern ABAB -dummies 1} \
            l {-polarity n -w 4 -l 0.15 -fingers 12 -multiplier 1 -pattern AABB -dummies 1}] \
        pair_common_centroid [dict create \
            s {-polarity p -w 1 -l 0.5 -fingers 4 -multiplier 1 -pattern ABBA -dummies 1} \
            m {-polarity n -w 2 -l 0.5 -fingers 4 -multiplier 1 -pattern ABBA -dummies 1} \
            l {-polarity n -w 4 -l 0.5 -fingers 8 -multiplier 2 -pattern ABBA/BAAB -dummies 1}] \
        res_high_po_array [dict create \
            s {-model high_po -w 1.41 -l 7 -fingers 2 -multiplier 1 -series 2 -parallel 1 -dummies 1} \
            m {-model high_po -w 1.41 -l 7 -fingers 9 -multiplier 2 -series 18 -parallel 1 -dummies 1} \
            l {-model xhigh_po -w 0.69 -l 10 -fingers 6 -multiplier 3 -series 9 -parallel 2 -dummies 1}] \
        mim_array [dict create \
            s {-w 5 -l 5 -fingers 1 -multiplier 1 -dummies 0} \
            m {-w 6 -l 6 -fingers 2 -multiplier 2 -dummies 1} \
            l {-w 10 -l 10 -fingers 3 -multiplier 3 -dummies 1}] \
    ]
}

# Every cell as {name type options}
proc logrex::sizes::list_cells {} {
    variable cells
    set result {}
    dict for {type sizes} $cells {
        dict for {size options} $sizes {
            lappend result [list ${type}_$size $type $options]
        }
    }
    return $result
}
