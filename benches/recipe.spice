* Numerical recipe of every closed-loop deck
.options method=gear
.param tmax=2n
