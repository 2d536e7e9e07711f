# written by tests/cases/fit/make_cases.tcl
set model {
    nmos {
        widths {1 4}
        lengths {1 4}
        columns {vt kp n lambda gamma phi}
        pelgrom {avt 0.007 abeta 0.005}
        tables {
            typical {
                27 {
                    {1 1 0.50 1.0e-4 1.40 0.20 0.50 0.80}
                    {1 4 0.54 0.9e-4 1.30 0.05 0.60 0.90}
                    {4 1 0.52 1.1e-4 1.50 0.18 0.55 0.85}
                    {4 4 0.56 1.2e-4 1.35 0.04 0.65 0.95}
                }
            }
        }
    }
    pmos {
        widths {1 4}
        lengths {1 4}
        columns {vt kp n lambda gamma phi}
        pelgrom {avt 0.0045 abeta 0.004}
        tables {
            typical {
                27 {
                    {1 1 0.60 4.0e-5 1.60 0.15 0.90 0.90}
                    {1 4 0.64 3.6e-5 1.50 0.04 1.00 1.00}
                    {4 1 0.62 4.4e-5 1.70 0.12 0.95 0.95}
                    {4 4 0.66 4.8e-5 1.55 0.03 1.05 1.05}
                }
            }
        }
    }
}
