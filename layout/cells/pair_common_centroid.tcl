proc logrex::cell::pair_common_centroid {name args} {
    return [logrex::match::pair pair_common_centroid {ABBA ABBA/BAAB} $name $args]
}
