# written by tests/cases/fit/make_cases.tcl
set model {
    nmos {
        widths {1 4}
        lengths {1 4}
        columns {vt kp n lambda gamma phi}
        pelgrom {avt 0.007 abeta 0.005}
        tables {
            typical {
             