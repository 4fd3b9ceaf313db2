* track, a Metal1 wire with no device, whose net KLayout gives no pin
.subckt track
.ends track
