# Crossing tests

case crossings_rise_and_fall {
    set times {0 1 2 3 4 5}
    set values {0 1 0 1 0 1}
    set rises [measure::crossings $times $values 0.25 rise]
    set falls [measure::crossings $times $values 0.25 fall]
    if {[llength $rises] != 3 || [llength $falls] != 2} {
        error "found rises $rises and falls $falls"
    }
    foreach t $rises expected {0.25 2.25 4.25} {
        check_close "rise" $t $expected 1e-12
    }
    foreach t $falls expected {1.75 3.75} {
        check_close "fall" $t $expected 1e-12
    }
}

case crossings_reject_bad_input {
    check_error "crossings: direction must be rise or fall*" { measure::crossings {0 1} {0 1} 0.5 up }
    check_error "crossings: 2 times against 3 values" { measure::crossings {0 1} {0 1 2} 0.5 rise }
}
