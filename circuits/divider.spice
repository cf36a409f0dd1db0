* Feedback divider, FB = VOS/2

* Each half is four equal 5 kohm rsil units in series. The units of the two halves
* alternate in the layout, so a gradient moves both halves alike. Units are 2 um wide
* because any mismatch between the halves goes straight to the output.
.subckt divider VOS FB VSS

* upper half
XRU1 VOS u1 VSS rsil w=2u l=1434u
XRU2 u1 u2 VSS rsil w=2u l=1434u
XRU3 u2 u3 VSS rsil w=2u l=1434u
XRU4 u3 FB VSS rsil w=2u l=1434u

* lower half
XRL1 FB l1 VSS rsil w=2u l=1434u
XRL2 l1 l2 VSS rsil w=2u l=1434u
XRL3 l2 l3 VSS rsil w=2u l=1434u
XRL4 l3 VSS VSS rsil w=2u l=1434u

* wire estimate
CW1 u1 VSS 2f
CW2 u2 VSS 2f
CW3 u3 VSS 2f
CW4 l1 VSS 2f
CW5 l2 VSS 2f
CW6 l3 VSS 2f
.ends divider
