* bias of the read path
.param v_read_bias = 1.02
