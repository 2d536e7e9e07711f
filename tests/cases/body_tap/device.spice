* one device too many
.subckt body_tap vdd_read body
X0 vdd_read body vdd_read body sg13_hv_nmos w=1u l=0.45u
.ends
