* resistor with tc1 fed by a current
i1 0 a 1m
r1 a 0 r=1k tc1=0.01
.end
