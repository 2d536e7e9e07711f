# eight levels from 5 to 12 kOhm, typical corner at 27 C only
levels 5000 6000 7000 8000 9000 10000 11000 12000
supply 1.2
budget 40
termination 0.3 10000
corners typical
temperatures 27
spacing 3
area 400
trim 0.05
