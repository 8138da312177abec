proc logrex::cell::pair_interdigitated {name args} {
    return [logrex::match::pair pair_interdigitated {ABAB AABB} $name $args]
}
