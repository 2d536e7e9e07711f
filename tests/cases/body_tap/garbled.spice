* garbled extraction
.subckt body_tap vdd_read body
this line is no device
