* deck with an undefined parameter
.param gain='missing_value*2'
v1 a 0 'gain'
r1 a 0 1k
.end
