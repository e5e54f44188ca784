* one agauss sample inside a subcircuit
.param state=0
.subckt cell out
.param offset='agauss(0, 1, 1)'
v1 out 0 'offset'
.ends
x1 a cell
r1 a 0 1k
.end
