* track, extracted by Magic
.subckt track 
Cw0 a untied_substrate 2.99983e-14
Rfloat0 a 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends track
