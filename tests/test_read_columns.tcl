# Column reader tests

set cases [file join $root tests cases]

case read_two_pairs {
    set rows [measure::read_columns [file join $::cases two_columns.dat] 4]
    if {[llength $rows] != 3 || [llength [lindex $rows 0]] != 4} {
        error "expected 3 rows of 4 columns, got $rows"
    }
    check_close "v1 at row 2" [lindex $rows 1 1] 0.425 1e-12
    check_close "v2 at row 3" [lindex $rows 2 3] 1.110 1e-12
    check_close "t at row 3" [lindex $rows 2 2] 2e-9 1e-21
}

case read_missing_file {
    check_error "*absent.dat: no such file" {
        measure::read_columns [file join $::cases absent.dat] 2
    }
}

case read_empty_file {
    check_error "*empty.dat: no data rows" {
        measure::read_columns [file join $::cases empty.dat] 2
    }
}

case read_garbled_field {
    check_error "*garbled.dat line 3: field 2 is not a number: 4.3O0000e-01" {
        measure::read_columns [file join $::cases garbled.dat] 2
    }
}

case read_wrong_count {
    check_error "*ragged.dat line 2: 1 fields, expected 2" {
        measure::read_columns [file join $::cases ragged.dat] 2
    }
}

case read_wrong_column_count_asked {
    check_error "*two_columns.dat line 1: 4 fields, expected 2" {
        measure::read_columns [file join $::cases two_columns.dat] 2
    }
}
