* a pattern testbench that sets no read time
.param t_wake=300n
.end
