* Numerical recipe of every closed-loop deck
.param tmax=2n
