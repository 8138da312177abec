proc logrex::cell::mirror {name args} {
    return [logrex::match::mirror mirror $name $args]
}
