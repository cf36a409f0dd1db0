* Numerical recipe of every closed-loop deck (design notes, Numerical recipe)
.options method=gear trtol=3 chgtol=1e-16
.param tmax=2n
