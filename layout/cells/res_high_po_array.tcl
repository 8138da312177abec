proc logrex::cell::res_high_po_array {name args} {
    return [logrex::resistor::array res_high_po_array $name $args]
}
