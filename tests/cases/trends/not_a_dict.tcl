# written by tests/cases/trends/make_cases.tcl; do not edit
set table {0.60 {a b c} 0.61}
