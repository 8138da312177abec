namespace eval logrex::sizing {}

# PENDING

# The keys of a pending file that begin with prefix; every row needs a key
# and a reason, and tool names the reader in its errors
proc logrex::sizing::pending_keys {path prefix tool} {
    if {![file readable $path]} {
        error "logrex: $tool: the pending file $path is missing or unreadable"
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } message]} {
        error "logrex: $tool: the pending file $path is unreadable: $message"
    }
    set keys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            error "logrex: $tool: line $number of the pending file $path has a key with no reason: $line"
        }
        if {![string match $prefix* $key]} continue
        if {$key in $keys} {
            error "logrex: $tool: the pending file $path has two rows keyed $key"
        }
        lappend keys $key
    }
    return $keys
}

# Whether a pending key covers a name, the key less its prefix; only * is
# special, as in signoff
proc logrex::sizing::pending_covers {key prefix name} {
    set pattern [string map {\\ \\\\ ? \\? [ \\[ ] \\]} [string range $key [string length $prefix] end]]
    string match $pattern $name
}
