# Input and argument tests

test reader_empty_file_fails {
    expect_failure [run_script pulse [case empty.dat] --start 1e-6 --charge 1e-13 --vref 1.8]\
        "is empty"
}

test reader_header_only_fails {
    expect_failure [run_script pulse [case header_only.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] "no data rows"
}

test reader_no_header_fails {
    expect_failure [run_script pulse [case no_header.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] "no header"
}

test reader_wrong_scale_fails {
    expect_failure [run_script pulse [case noise.dat] --start 1e-6 --charge 1e-13 --vref 1.8]\
        "expected 'time'"
}

test reader_backwards_time_fails {
    expect_failure [run_script pulse [case backwards.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] "goes backwards"
}

test reader_unnamed_columns_fail {
    write_table [scratch p.dat] {time v(out) v(in)} {{0 1e-9} {0.9 0.9} {0 0}}
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8]\
        "no column 'out'"
}

test arguments_missing_option_fails {
    expect_failure [run_script pulse [case pulse.dat] --charge 1e-13 --vref 1.8] "missing option --start"
}

test arguments_unknown_option_fails {
    expect_failure [run_script pulse [case pulse.dat] --start 1e-6 --charge 1e-13 --vref 1.8\
        --gain 2] "unknown option"
}

test arguments_bad_number_fails {
    expect_failure [run_script pulse [case pulse.dat] --start 1e-6 --charge 100f --vref 1.8]\
        "not a number"
}
