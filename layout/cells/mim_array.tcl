proc logrex::cell::mim_array {name args} {
    return [logrex::capacitor::array mim_array $name $args]
}
