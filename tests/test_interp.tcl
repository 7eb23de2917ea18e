# Interpolation tests

case interp_between_points {
    set result [measure::interp {0 1e-9 3e-9} {0.0 1.0 -1.0} {0 0.25e-9 2e-9 3e-9}]
    foreach value $result expected {0.0 0.25 0.0 -1.0} {
        check_close "interpolated value" $value $expected 1e-12
    }
}

case interp_before_record {
    check_error "interp: instant -1e-12 is outside the record*" {
        measure::interp {0 1e-9} {0 1} {-1e-12}
    }
}

case interp_after_record {
    check_error "interp: instant 2e-9 is outside the record*" {
        measure::interp {0 1e-9} {0 1} {2e-9}
    }
}

case interp_times_not_increasing {
    check_error "interp: times do not increase*" {
        measure::interp {0 2e-9 1e-9} {0 1 2} {0.5e-9}
    }
}
