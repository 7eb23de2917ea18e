# Worst-value tests

case worst_max_both_orders {
    check_close "worst of 0.2 0.9" [measure::worst {0.2 0.9}] 0.9 0
    check_close "worst of 0.9 0.2" [measure::worst {0.9 0.2}] 0.9 0
    check_close "worst of -3 1" [measure::worst {-3 1} max] 1 0
}

case worst_min_both_orders {
    check_close "worst of 2.6 1.9" [measure::worst {2.6 1.9} min] 1.9 0
    check_close "worst of 1.9 2.6" [measure::worst {1.9 2.6} min] 1.9 0
}

case worst_rejects_bad_input {
    check_error "worst: no values" { measure::worst {} }
    check_error "worst: not a number: abc" { measure::worst {1 abc} }
    check_error "worst: sense must be min or max*" { measure::worst {1 2} mean }
}
