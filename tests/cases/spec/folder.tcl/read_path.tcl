# read path of the 4-bit synaptic memory on IHP SG13G2

# stored levels, ohm
levels 5000 6000 7000 8000 9000 10000 11000 12000 13000 14000 15000 16000 17000 18000 19000 20000

# read supply (V) and read power budget of both stages at the lowest level (uW)
supply 1.2
budget 40

# bitline held by the quantiser input, vbl (V) behind rbl (ohm)
termination 0.3 10000

corners typical slow fast
temperatures 0 27 85

# smallest step over the read-current mismatch sigma, stage area (um2), V_READ trim span (V)
spacing 3
area 400
trim 0.05
