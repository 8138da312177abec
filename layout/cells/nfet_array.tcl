proc logrex::cell::nfet_array {name args} {
    return [logrex::mos::generate nfet_array n $name $args]
}
