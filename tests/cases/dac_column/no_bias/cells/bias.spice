* bias of the read path
.param v_read = 1.02
