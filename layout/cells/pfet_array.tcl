proc logrex::cell::pfet_array {name args} {
    return [logrex::mos::generate pfet_array p $name $args]
}
